import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sheet, fingers

CELL_W, CELL_L = 2, 100
CAS_W, CAS_L = 2, 1
N_REF = 15


def cells(count):
    # unit cells in parallel: one device with a finger per cell
    return fingers(count, CELL_W, CELL_L)


s = Sheet('gen_dac.py')
for i, net in enumerate('vdd vss vddd ib d0 d1 d2 d3 d4 d5 d6 d7 outa outb'.split()):
    s.port(net, -600, i * 40)

s.text('dac: 8-bit binary current steering, nulling DAC of the bridge', -600, -420, 0.5)
s.text('Unit cell: sg13_hv_pmos 2u/100u at 32.4 nA at tt (8 LSB units), about 0.23% sigma, so the mid-scale carry has 0.10 LSB sigma.\n'
       'ib sinks 0.5 uA from the reference of 15 cells. Bits 3 to 7 are 1 to 16 cells in parallel; bits 2, 1, 0 are 2, 4 and 8 cells\n'
       'in series, which divide the cell current by 2, 4 and 8. The cascode of every bit shares its gate with the cells (ib).\n'
       'A bit at 1 steers its current into outb, at 0 into outa. LSB 4.05 nA, full scale 1.03 uA at tt (dac bench), Rout above 1 GOhm at 0.25 V.\n'
       'Inputs are buffered on vddd and level-shifted to vdd by a cross-coupled pair that switches at vddd = 1.08 V.',
       -600, -370, 0.3)

# reference
s.text('reference', -120, -120)
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mu_ref', -100, 0, cells(N_REF),
         {'S': 'vdd', 'G': 'ib', 'D': 'nref', 'B': 'vdd'}, why=f'{N_REF} unit cells')
s.pmos('mk_ref', -100, 140, CAS_W, CAS_L, d='ib', g='ib', s='nref', m=N_REF)


# bits
for k in range(8):
    x = 300 + 420 * k
    s.text(f'bit {k}', x - 40, -120)
    if k >= 3:
        n = 2 ** (k - 3)
        s.device('sg13g2_pr/sg13_hv_pmos.sym', f'mu_b{k}', x, 0, cells(n),
                 {'S': 'vdd', 'G': 'ib', 'D': f'c{k}', 'B': 'vdd'}, why=f'{n} unit cell' + 's' * (n > 1))
        y, m = 140, n
    else:
        n = 2 ** (3 - k)
        nets = ['vdd'] + [f's{k}_{j}' for j in range(1, n)] + [f'c{k}']
        for j in range(n):
            s.pmos(f'mu_b{k}_{j}', x, 120 * j, CELL_W, CELL_L, d=nets[j + 1], g='ib', s=nets[j])
        y, m = 120 * n + 20, 1
    s.pmos(f'mk_b{k}', x, y, CAS_W, CAS_L, d=f'h{k}', g='ib', s=f'c{k}', m=m)
    s.pmos(f'msa_b{k}', x - 80, y + 140, 1, 0.45, d='outa', g=f'q{k}', s=f'h{k}')
    s.pmos(f'msb_b{k}', x + 80, y + 140, 1, 0.45, d='outb', g=f'qb{k}', s=f'h{k}')

# input buffers and level shifters
yl = 1400
s.text('input buffers on vddd and level shifters to vdd', 260, yl - 140)
for k in range(8):
    x = 300 + 420 * k
    s.pmos(f'mbuf1p_b{k}', x - 120, yl, 1, 0.45, d=f'a{k}', g=f'd{k}', s='vddd', b='vddd')
    s.nmos(f'mbuf1n_b{k}', x - 120, yl + 120, 1, 0.45, d=f'a{k}', g=f'd{k}', s='vss')
    s.pmos(f'mbuf2p_b{k}', x + 80, yl, 1, 0.45, d=f'b{k}', g=f'a{k}', s='vddd', b='vddd')
    s.nmos(f'mbuf2n_b{k}', x + 80, yl + 120, 1, 0.45, d=f'b{k}', g=f'a{k}', s='vss')
    s.pmos(f'mls_pb_b{k}', x - 120, yl + 300, 0.5, 4, d=f'qb{k}', g=f'q{k}', s='vdd')
    s.nmos(f'mls_nb_b{k}', x - 120, yl + 420, 4, 0.45, d=f'qb{k}', g=f'b{k}', s='vss')
    s.pmos(f'mls_p_b{k}', x + 80, yl + 300, 0.5, 4, d=f'q{k}', g=f'qb{k}', s='vdd')
    s.nmos(f'mls_n_b{k}', x + 80, yl + 420, 4, 0.45, d=f'q{k}', g=f'a{k}', s='vss')

# estimated wire loads
nets = ['ib', 'nref', 'outa', 'outb']
for k in range(8):
    nets += [f'c{k}', f'h{k}', f'a{k}', f'b{k}', f'q{k}', f'qb{k}']
    if k < 3:
        nets += [f's{k}_{j}' for j in range(1, 2 ** (3 - k))]
s.text('estimated wire loads', -120, 2000)
for i, net in enumerate(nets):
    s.wire_cap(net, -100 + 120 * (i % 24), 2100 + 140 * (i // 24))

s.write(sys.argv[1])
