"""Write the long PWL sources of benches/dac.sp: the breakpoint tick and the eight code bits."""
import sys

T_US, T0_US, EDGE_US = 20, 400, 0.01
lines = []

# breakpoints every 100 ns for the first 70 us
points = [f"{index / 10:.1f}u {'1u' if index % 2 else '0'}" for index in range(701)]
rows = [" ".join(points[i:i + 10]) for i in range(0, len(points), 10)]
lines.append("vtick tick 0 pwl(" + "\n+ ".join(rows) + ")")
lines.append("rtick tick 0 1k")
lines.append("")

# code n from 400 us + (n - 0.9) x 20 us
for k in range(8):
    pts = ['0 0']
    level = 0
    for code in range(1, 256):
        if (code >> k) & 1 != level:
            t = T0_US + (code - 0.9) * T_US
            pts.append(f'{t:g}u {"{vddd}" if level else "0"}')
            level ^= 1
            pts.append(f'{t + EDGE_US:g}u {"{vddd}" if level else "0"}')
    rows = [' '.join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
    lines.append(f'vcode{k} code{k} 0 pwl(' + '\n+ '.join(rows) + ')')
    lines.append(f'rcode{k} code{k} d{k} 1k')
sys.stdout.write('\n'.join(lines) + '\n')
