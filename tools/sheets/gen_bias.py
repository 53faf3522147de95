import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sheet, fingers

# decoupling of vmm and vbr: one pmos each of fingers at the kit's widest finger and longest gate
DECOUPLING_UNITS, DECOUPLING_W, DECOUPLING_L = 45, 10, 10

s = Sheet('gen_bias.py')
for i, net in enumerate(['vdd', 'vss', 'ib_amp', 'ib_sh', 'ib_dac', 'ib_ph', 'vmm', 'vbr']):
    s.port(net, -400, i * 40)

s.text('bias: beta multiplier with cascoded mirrors, start-up, current sinks and reference dividers', -400, -380, 0.5)
s.text('Core 2 uA a branch at tt (R = 37 kOhm rppd, K = 4, moderate inversion), so the current follows about kT/(q R).\n'
       'Cascode biases vcn and vcp take 0.5 uA each. ib_amp and ib_sh sink 5 uA each, ib_dac 0.5 uA, ib_ph 0.25 uA.\n'
       'vmm = 0.4 vdd from 5 x 55 kOhm (66 kOhm Thevenin, 11 uA), vbr = vdd/12 from 12 x 70 kOhm (64 kOhm, 3.6 uA).\n'
       'Each is decoupled by 20 pF of pmos in inversion to vdd: more than 1 V lies across it there, and no MIM is spent.\n'
       'Start-up: st sits high through c_kick and a weak pull-up until vn rises, and pulls vp and vcp low. Once running, about 0.1 uA stays in the pull-up.\n'
       'The op-amp sinks take vn through a 400 kOhm, 5 pF filter, so that the core does not add to the sampled noise.',
       -400, -330, 0.3)

# core
x0, y0 = 0, 0
s.text('core', x0 - 40, y0 - 120)
s.pmos('m3', x0, y0, 4, 4, d='p3', g='vp', s='vdd', why='mirror: long for matching')
s.pmos('m3c', x0, y0 + 120, 4, 1, d='vp', g='vcp', s='p3', why='cascode: supply rejection')
s.nmos('m2c', x0, y0 + 260, 5, 1, d='vp', g='vcn', s='n2', m=2)
s.nmos('m2', x0, y0 + 380, 5, 4, d='n2', g='vn', s='s_core', m=8, why='K = 4 against m1')
s.rppd('r_core', x0 + 20, y0 + 520, 1, 143, p='s_core', n='vss', why='37 k: 2 uA at tt')
s.pmos('m4', x0 + 200, y0, 4, 4, d='p4', g='vp', s='vdd')
s.pmos('m4c', x0 + 200, y0 + 120, 4, 1, d='vn', g='vcp', s='p4')
s.nmos('m1c', x0 + 200, y0 + 260, 5, 1, d='vn', g='vcn', s='n1', m=2)
s.nmos('m1', x0 + 200, y0 + 380, 5, 4, d='n1', g='vn', s='vss', m=2, why='moderate inversion at 2 uA')

# cascode biases
x1 = 500
s.text('cascode bias', x1 - 40, y0 - 120)
s.pmos('mcn_src', x1, y0, 1, 4, d='vcn', g='vp', s='vdd')
s.nmos('mcn_diode', x1, y0 + 260, 1, 16, d='vcn', g='vcn', s='vss')
s.pmos('mcp_diode', x1 + 200, y0, 1, 8, d='vcp', g='vcp', s='vdd')
s.nmos('mcp_sinkc', x1 + 200, y0 + 260, 2.5, 1, d='vcp', g='vcn', s='ncp')
s.nmos('mcp_sink', x1 + 200, y0 + 380, 2.5, 4, d='ncp', g='vn', s='vss')

# start-up
x2 = 1000
s.text('start-up', x2 - 40, y0 - 120)
s.mim('c_kick', x2, y0, 10, 10, top='vdd', bot='st', why='holds st high as vdd rises')
s.pmos('msu_pull', x2 + 200, y0, 0.5, 200, d='st', g='vss', s='vdd', why='weak pull-up: st stays high until vn rises, at any ramp')
s.nmos('msu_sense', x2 + 200, y0 + 260, 10, 1, d='st', g='vn', s='vss', why='wide: a running core pulls st low')
s.nmos('msu_kick_vp', x2 + 400, y0 + 260, 1, 1, d='vp', g='st', s='vss')
s.nmos('msu_kick_vcp', x2 + 600, y0 + 260, 1, 1, d='vcp', g='st', s='vss')

# sinks
x3 = 1900
s.text('current sinks', x3 - 40, y0 - 120)
sinks = [('amp', 'ib_amp', 'na', 5, 5), ('sh', 'ib_sh', 'nsh', 5, 5), ('dac', 'ib_dac', 'nd', 1, 2.5), ('ph', 'ib_ph', 'nph', 1, 1.25)]
for i, (name, out, mid, m, w) in enumerate(sinks):
    x = x3 + 200 * i
    s.nmos(f'm{name}_c', x, y0 + 260, w, 1, d=out, g='vcn', s=mid, m=m)
    s.nmos(f'm{name}', x, y0 + 380, w, 4, d=mid, g='vn_quiet' if name in ('amp', 'sh') else 'vn', s='vss', m=m,
           why=f'{m} of m1: {0.5 * m * w / 2.5:g} uA')

# The core's current noise reaches the op-amp inputs through their bias and doubled the sampled
# noise, so the op-amp sinks see vn through 400 k and 5 pF (80 kHz). The capacitor is kept small
# because the core charges it at start-up.
s.rppd('r_quiet', x3 + 800, y0 + 260, 0.5, 770, p='vn', n='vn_quiet', why='400 k: filter for the op-amp bias')
s.mim('c_quiet', x3 + 800, y0 + 420, 57.7, 57.7, top='vn_quiet', bot='vss', why='5 pF')

# dividers
x4 = 2800
s.text('vmm and vbr dividers', x4 - 40, y0 - 120)
chain = ['vdd', 'vmm_1', 'vmm_2', 'vmm', 'vmm_3', 'vss']
for i in range(5):
    s.rppd(f'r_vmm{i}', x4, y0 + 120 * i, 1, 212.5, p=chain[i], n=chain[i + 1])
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mc_vmm', x4 + 160, y0 + 360,
         fingers(DECOUPLING_UNITS, DECOUPLING_W, DECOUPLING_L),
         {'S': 'vdd', 'G': 'vmm', 'D': 'vdd', 'B': 'vdd'}, why=f'{DECOUPLING_UNITS} x 0.44 pF in inversion: 20 pF, vdd - vmm near 1.8 V')
chain = ['vdd'] + [f'vbr_{i}' for i in range(1, 11)] + ['vbr', 'vss']
for i in range(12):
    s.rppd(f'r_vbr{i}', x4 + 400 + 160 * (i // 6), y0 + 120 * (i % 6), 1, 270.5, p=chain[i], n=chain[i + 1])
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mc_vbr', x4 + 800, y0 + 600,
         fingers(DECOUPLING_UNITS, DECOUPLING_W, DECOUPLING_L),
         {'S': 'vdd', 'G': 'vbr', 'D': 'vdd', 'B': 'vdd'}, why=f'{DECOUPLING_UNITS} x 0.44 pF in inversion: 20 pF, vdd - vbr near 2.6 V')

# estimated wire loads
s.text('estimated wire loads', x0 - 40, y0 + 700)
nets = ['vn', 'vn_quiet', 'vp', 'vcn', 'vcp', 'n1', 'n2', 's_core', 'p3', 'p4', 'ncp', 'st', 'na', 'nsh', 'nd', 'nph', 'ib_amp', 'ib_sh', 'ib_dac', 'ib_ph']
for i, net in enumerate(nets):
    s.wire_cap(net, x0 + 120 * i, y0 + 820)

s.write(sys.argv[1])
