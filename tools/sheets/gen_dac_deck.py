import sys
T_US, T0_US, EDGE_US = 20, 400, 0.01
lines = []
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
