import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sheet, fingers

# timer: t_R = R_REF x C_TIMER x (ratio of reference to ramp current)
UNIT_W, UNIT_L = 1, 4
REF_UNITS, THRESHOLD_UNITS, RAMP_UNITS, TAIL_UNITS = 4, 8, 1, 4
R_REF_SEGMENTS, R_REF_L = 4, 728
C_TIMER_UNITS, C_TIMER_SIDE = 4, 31.6

# delays: current-starved, each 4 units charging a small MIM
DELAY_UNITS = 4
ADVANCE_SIDE, GAP_SIDE = 4.6, 6.6

PORTS = [('vdd', 'iopin'), ('vss', 'iopin'), ('vddd', 'iopin'), ('clk', 'ipin'), ('ib', 'iopin'),
         ('p1a', 'opin'), ('p1a_b', 'opin'), ('p1d', 'opin'), ('p1d_b', 'opin'),
         ('p2a', 'opin'), ('p2a_b', 'opin'), ('p2d', 'opin'), ('p2d_b', 'opin'),
         ('ra', 'opin'), ('rd', 'opin'), ('pr', 'opin'), ('ps', 'opin'), ('ph', 'opin'), ('ph_b', 'opin')]

s = Sheet('gen_phases.py')
for i, (net, kind) in enumerate(PORTS):
    s.port(net, -400, i * 40, kind)

s.text('phases: clk (vddd level) to the switch phases of the gain stage at vdd, with phase 1 split into R and S', -400, -380, 0.5)
s.text('Phase 2 (clk low): p2a, p2d, pr, ph. R (first t_R of phase 1): p1a, p1d, ra, rd, pr. S (rest of phase 1): p1a, p1d, ps, ph.\n'
       'At each edge the advanced phase (p1a, p2a, ra) falls first, the delayed ones follow after an advance, and the next\n'
       'phase rises after a gap: three non-overlapping pairs, p1d/p2d on clk, rd/ph on R and ps/pr on S.\n'
       't_R: a ramp of one unit current into C_TIMER reaches the drop of eight units across R_REF, so t_R = 8 R_REF C_TIMER,\n'
       'an rppd-times-MIM product that follows the amplifier loop, whose time constant goes as the bias rppd times Cc.\n'
       'Advances and gaps charge a small MIM with 4 units, so they need the bias to run and fail safe without it.\n'
       'ib takes about 0.25 uA at tt; the block draws about 1.1 uA from vdd when idle.',
       -400, -330, 0.3)

COL, ROW = 380, 170


class Group:
    def __init__(self, title, x, y):
        self.x, self.y = x, y
        s.text(title, x - 40, y - 130)

    def at(self, col, row):
        return self.x + col * COL, self.y + row * ROW


def pmos(g, col, row, name, w, l, d, gate, src, why, b='vdd'):
    x, y = g.at(col, row)
    s.pmos(name, x, y, w, l, d=d, g=gate, s=src, b=b, why=why)


def nmos(g, col, row, name, w, l, d, gate, src, why):
    x, y = g.at(col, row)
    s.nmos(name, x, y, w, l, d=d, g=gate, s=src, why=why)


def inv(g, col, name, a, y, wp, wn, why, l=0.45, supply='vdd', row=0):
    pmos(g, col, row, f'{name}_p', wp, l, y, a, supply, why, b=supply)
    nmos(g, col, row + 1, f'{name}_n', wn, l, y, a, 'vss', 'pulls down')


def nor(g, col, name, inputs, y, why, row=0):
    chain = ['vdd'] + [f'{name}_m{k}' for k in range(1, len(inputs))] + [y]
    for k, a in enumerate(inputs):
        pmos(g, col + k, row, f'{name}_p{k}', 2 * len(inputs), 0.45, chain[k + 1], a, chain[k],
             why if k == 0 else 'series pull-up, wide to match the nmos')
        nmos(g, col + k, row + 1, f'{name}_n{k}', 1, 0.45, y, a, 'vss', 'parallel pull-down')


def unit_array(name, count):
    return f'{name}[{count - 1}:0]' if count > 1 else name


def units(count, w=UNIT_W, l=UNIT_L):
    # matched units: one device with a finger per unit
    return fingers(count, w, l)


def delay(g, col, name, inp, out, side, why, row=0):
    # A rise of inp passes at once, a fall only after DELAY_UNITS have charged the node to the
    # inverter's threshold. The MIM ties the node to vdd, so it starts high at power-up and the
    # output starts low.
    x, y = g.at(col, row)
    s.device('sg13g2_pr/sg13_hv_pmos.sym', f'{name}_src', x, y, units(DELAY_UNITS),
             {'S': 'vdd', 'G': 'vpb', 'D': f'{name}_s', 'B': 'vdd'}, why=f'{DELAY_UNITS} units, 0.25 uA: {why}')
    pmos(g, col, row + 1, f'{name}_sw', 1, 0.45, f'{name}_c', inp, f'{name}_s', 'lets the units charge while inp is low')
    nmos(g, col, row + 2, f'{name}_rst', 1, 0.45, f'{name}_c', inp, 'vss', 'empties the node at once while inp is high')
    x, y = g.at(col + 1, row + 1)
    s.mim(f'{name}_cap', x, y, side, side, top=f'{name}_c', bot='vdd', why=f'{side * side * 1.5:.0f} fF to vdd: sets the delay')
    pmos(g, col + 2, row, f'{name}_ip', 1, 1, out, f'{name}_c', 'vdd', 'senses the slow ramp; 1 um long to cut its crowbar current')
    nmos(g, col + 2, row + 1, f'{name}_in', 0.5, 1, out, f'{name}_c', 'vss', 'pull-down of the sense inverter')
    x, y = g.at(col + 1, row + 2)
    s.wire_cap(f'{name}_c', x, y, why='wire estimate')


def driver(g, col, name, a, y_b, y, why, row=0):
    inv(g, col, f'{name}b', a, y_b, 4, 2, why, row=row)
    inv(g, col + 1, name, y_b, y, 4, 2, 'drives the switch gates and their twins', row=row)


# clock input
g = Group('clock input: buffered on vddd, shifted to vdd', 0, 0)
inv(g, 0, 'mclk', 'clk', 'clk_b', 2, 1, 'input buffer on vddd, the only load of the pin', supply='vddd')
inv(g, 1, 'mclk2', 'clk_b', 'clk_buf', 2, 1, 'second buffer on vddd, true phase for the shifter', supply='vddd')
pmos(g, 2, 0, 'mls_p1', 0.5, 2, 'ls_b', 'ls', 'vdd', 'long weak pmos: flips with vddd at 1.08 V against vdd at 3.3 V')
nmos(g, 2, 1, 'mls_n1', 4, 0.45, 'ls_b', 'clk_buf', 'vss', 'wide: pulls ls_b down from 1.08 V of drive')
pmos(g, 3, 0, 'mls_p2', 0.5, 2, 'ls', 'ls_b', 'vdd', 'cross-coupled twin of mls_p1')
nmos(g, 3, 1, 'mls_n2', 4, 0.45, 'ls', 'clk_b', 'vss', 'twin of mls_n1 on the inverted clock')
inv(g, 4, 'mck', 'ls_b', 'ck', 2, 1, 'ck follows clk at vdd')
inv(g, 5, 'mckb', 'ls', 'ck_b', 2, 1, 'ck_b is its complement')

# current reference
g = Group('current reference: ib from vdd through two stacked pmos diodes, cascoded unit mirrors', 0, 600)
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mref', *g.at(0, 0),
         units(REF_UNITS),
         {'S': 'vdd', 'G': 'vpb', 'D': 'vpb', 'B': 'vdd'}, why=f'{REF_UNITS} units of {UNIT_W}/{UNIT_L} um, 62.5 nA each at tt')
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mref_c', *g.at(0, 1),
         units(REF_UNITS, 1, 1),
         {'S': 'vpb', 'G': 'ib', 'D': 'ib', 'B': 'vdd'}, why='cascode diode: gives vpc (ib) for the cascodes')
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mthr', *g.at(1, 0),
         units(THRESHOLD_UNITS),
         {'S': 'vdd', 'G': 'vpb', 'D': 'thr_s', 'B': 'vdd'}, why=f'{THRESHOLD_UNITS} units into R_REF: 0.5 uA')
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mthr_c', *g.at(1, 1),
         units(THRESHOLD_UNITS, 1, 1),
         {'S': 'thr_s', 'G': 'ib', 'D': 'vref', 'B': 'vdd'}, why='cascodes: same drain voltage as the reference')
pmos(g, 2, 0, 'mramp', UNIT_W, UNIT_L, 'ramp_s', 'vpb', 'vdd', 'one unit into C_TIMER: 62.5 nA, 1/8 of the threshold current')
pmos(g, 2, 1, 'mramp_c', 1, 1, 'vc', 'ib', 'ramp_s', 'cascode: the ramp current does not change as vc rises')

# timer
g = Group('timer: ramp on vc against vref = 8 units x R_REF, reset while clk is low', 1300, 600)
chain = ['vref'] + [f'rref_{k}' for k in range(1, R_REF_SEGMENTS)] + ['vss']
for k in range(R_REF_SEGMENTS):
    x, y = g.at(0, k)
    s.rppd(f'r_ref{k}', x, y, 0.5, R_REF_L, p=chain[k], n=chain[k + 1],
           why=f'R_REF: {R_REF_SEGMENTS} x {R_REF_L} um of rppd, 1.5 MOhm in all' if k == 0 else 'R_REF segment')
x, y = g.at(1, 0)
s.mim(unit_array('c_timer', C_TIMER_UNITS), x, y, C_TIMER_SIDE, C_TIMER_SIDE, top='vc', bot='vss',
      why=f'C_TIMER: {C_TIMER_UNITS} x 1.5 pF, t_R = 8 x 1.5 MOhm x 6 pF = 72 us')
nmos(g, 1, 2, 'mreset', 1, 1, 'vc', 'ck_b', 'vss', 'empties C_TIMER through phase 2; small, little charge at release')
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mtail', *g.at(2, 0),
         units(TAIL_UNITS),
         {'S': 'vdd', 'G': 'vpb', 'D': 'tail', 'B': 'vdd'}, why=f'{TAIL_UNITS} units: 0.25 uA tail')
pmos(g, 2, 1, 'mcmp_a', 4, 2, 'cmp_a', 'vc', 'tail', 'pmos pair: works with its inputs near vss')
pmos(g, 3, 1, 'mcmp_b', 4, 2, 'cmp_o', 'vref', 'tail', 'twin of mcmp_a on vref')
nmos(g, 2, 2, 'mcmp_na', 2, 4, 'cmp_a', 'cmp_a', 'vss', 'mirror load, diode side')
nmos(g, 3, 2, 'mcmp_nb', 2, 4, 'cmp_o', 'cmp_a', 'vss', 'mirror load: cmp_o rises once vc passes vref')
s.device('sg13g2_pr/sg13_hv_pmos.sym', 'mgain_p', *g.at(4, 0), units(2),
         {'S': 'vdd', 'G': 'vpb', 'D': 'cmp_n', 'B': 'vdd'}, why='2 units, the current of one side of the pair')
nmos(g, 4, 2, 'mgain_n', 2, 4, 'cmp_n', 'cmp_o', 'vss', 'equals mcmp_nb: cmp_n falls where the pair balances')
inv(g, 5, 'mset', 'cmp_n', 'set', 1, 0.5, 'set rises at t_R', row=1)

# latch
g = Group('trip latch: q set at t_R, cleared while clk is low', 1300, 1600)
nor(g, 0, 'mq', ['ck_b', 'qn'], 'q', 'q: R is over')
nor(g, 2, 'mqn', ['set', 'q'], 'qn', 'qn: its complement, holds q against a noisy comparator')
nor(g, 4, 'mr', ['ck_b', 'q'], 'r', 'r: clk high, R not over')
nor(g, 6, 'ms', ['ck_b', 'qn'], 's', 's: clk high, R over')
inv(g, 8, 'msb', 's', 's_b', 1, 0.5, 's_b for the S pair')

# phase 1 and phase 2 on clk
g = Group('p1 and p2: non-overlapping on clk', 0, 2200)
nor(g, 0, 'mn1', ['ck_b', 'x2'], 'n1', 'n1: clk high once p2d has been low for a gap')
driver(g, 2, 'mp1a', 'n1', 'p1a_b', 'p1a', 'p1a follows n1: falls first')
delay(g, 4, 'mdel1', 'n1', 'd1', ADVANCE_SIDE, 'advance of p1d behind p1a')
driver(g, 7, 'mp1d', 'd1', 'p1d_b', 'p1d', 'p1d: n1 with its fall delayed')
delay(g, 9, 'mgap1', 'p1d', 'x1', GAP_SIDE, 'gap: x1 falls a gap after p1d')
g = Group('', 0, 2800)
nor(g, 0, 'mn2', ['ck', 'x1'], 'n2', 'n2: clk low once p1d has been low for a gap')
driver(g, 2, 'mp2a', 'n2', 'p2a_b', 'p2a', 'p2a follows n2: falls first')
delay(g, 4, 'mdel2', 'n2', 'd2', ADVANCE_SIDE, 'advance of p2d behind p2a')
driver(g, 7, 'mp2d', 'd2', 'p2d_b', 'p2d', 'p2d: n2 with its fall delayed')
delay(g, 9, 'mgap2', 'p2d', 'x2', GAP_SIDE, 'gap: x2 falls a gap after p2d')


# R and hold on the trip
g = Group('rd and ph: non-overlapping on r; ph covers S and phase 2 without a break', 0, 3400)
nor(g, 0, 'mnr', ['ck_b', 'q', 'xh'], 'nr', 'nr: R once ph has been low for a gap')
driver(g, 3, 'mra', 'nr', 'ra_b', 'ra', 'ra follows nr: falls first at t_R')
delay(g, 5, 'mdelr', 'nr', 'dr', ADVANCE_SIDE, 'advance of rd behind ra')
driver(g, 8, 'mrd', 'dr', 'rd_b', 'rd', 'rd: nr with its fall delayed')
delay(g, 10, 'mgapr', 'rd', 'xr', GAP_SIDE, 'gap: xr falls a gap after rd')
g = Group('', 0, 4000)
nor(g, 0, 'mnh', ['r', 'xr'], 'nh', 'nh: not R, once rd has been low for a gap')
driver(g, 2, 'mph', 'nh', 'ph_b', 'ph', 'ph follows nh; r stays low across the clk fall')
delay(g, 5, 'mgaph', 'ph', 'xh', GAP_SIDE, 'gap: xh falls a gap after ph')

# S and reset on the trip
g = Group('ps and pr: non-overlapping on s; pr covers phase 2 and R without a break', 0, 4600)
nor(g, 0, 'mns', ['s_b', 'xp'], 'ns', 'ns: S once pr has been low for a gap')
delay(g, 2, 'mdels', 'ns', 'ds', ADVANCE_SIDE, 'advance of ps behind p1a at the clk fall')
driver(g, 5, 'mps', 'ds', 'ps_b', 'ps', 'ps: ns with its fall delayed')
delay(g, 7, 'mgaps', 'ps', 'xs', GAP_SIDE, 'gap: xs falls a gap after ps')
g = Group('', 0, 5200)
nor(g, 0, 'mnp', ['s', 'xs'], 'np', 'np: not S, once ps has been low for a gap')
delay(g, 2, 'mdelp', 'np', 'dp', ADVANCE_SIDE, 'advance of pr behind ra at t_R')
driver(g, 5, 'mpr', 'dp', 'pr_b', 'pr', 'pr: np with its fall delayed')
delay(g, 7, 'mgapp', 'pr', 'xp', GAP_SIDE, 'gap: xp falls a gap after pr')

# estimated wire loads
g = Group('estimated wire loads', 0, 5900)
nets = ['clk', 'clk_b', 'clk_buf', 'ls', 'ls_b', 'ck', 'ck_b', 'vpb', 'ib', 'vref', 'vc', 'tail', 'cmp_a', 'cmp_o', 'cmp_n',
        'set', 'q', 'qn', 'r', 's', 's_b', 'n1', 'n2', 'x1', 'x2', 'd1', 'd2', 'nr', 'nh', 'xr', 'xh', 'dr',
        'ns', 'np', 'xs', 'xp', 'ds', 'dp', 'p1a_b', 'p1d_b', 'p2a_b', 'p2d_b', 'ra_b', 'rd_b', 'ps_b', 'pr_b']
for k, net in enumerate(nets):
    x, y = g.at(k % 12, k // 12)
    s.wire_cap(net, x, y, why='wire estimate')

s.write(sys.argv[1])
