# alpine-gauge

alpine-gauge is the readout channel of one strain gauge for an implantable load logger, on IHP
SG13G2. A quarter bridge of a 5 kOhm gauge (gauge factor 2.1), driven with 100 uA, is amplified
by 70 in an offset-cancelled switched-capacitor stage, and a held sample goes to the chip's ADC
every 500 us. An 8-bit current DAC, set by a successive-approximation search in SystemVerilog,
nulls the gauge's own offset first. The channel runs from 2.8 to 3.3 V between 0 and 70 C and
uses only sg13_hv MOS, rppd resistors and MIM capacitors.

```
 bridge (bench model)                         gain_stage
   bp ──┬──────────────────────────► ┌──────────────────────────────────┐
   bn ──┼─┬────────────────────────► │ gain_core: switches, C1 C2, Csh  │──► vout ──► ADC (5 pF,
        │ │  outa, outb              │ ota (amplifier)  ota (S/H)       │             sign of vout - vmm)
     ┌──┴─┴──┐  d[7:0] ┌─────────────┐└──────────────────────────────────┘                 │
     │  dac  │◄───────┤ null_search │◄──────────────────────────────── cmp ──────────────┘
     └───┬───┘ (vddd) └──────┬──────┘         ▲ p1a p1d p2a p2d
         │ ib_dac            │ clk 2 kHz   ┌───┴────┐
     ┌───┴────────────────┐  └────────────► phases │
     │ bias: ib_amp ib_sh │                └────────┘
     │ vmm (0.4 vdd), vbr │──► gain_stage
     └────────────────────┘
```

During phase 1 (clk high) the amplifier puts 70 times the bridge difference on its output and
the sample-and-hold tracks it. During phase 2 the amplifier resets and stores its offset, and
the sample-and-hold turns its capacitor onto its output, so vout holds vmm + 70 (v(bp) - v(bn))
for the ADC. The switches at the op-amp inputs open on the advanced phases p1a and p2a, and the
non-inverting inputs carry twins of every switch and capacitor, so switch charge lands equally
on both inputs. The design notes in doc/ explain the blocks, and the datasheet there gives the figures.

## Results

Each figure is the worst over the locked corners (tt: 3.0 V, 37 C; ss_cold: ss, 2.8 V, 0 C, wcs
passives; ff_hot: ff, 3.3 V, 70 C, bcs passives) from the CI run of commit 4b32ae6 (`.ci/run` in a
clean clone with an empty HOME, exit 0 in 1050 s on 8 cores, SIGNOFF OPEN). gain_core is drawn
(layout/gain_core.py), and every row reads its extraction (capacitance only) with bias, ota, dac and
phases from their schematics; that is the netlist column's "extracted core". signoff prints "met on
the schematic" for these rows, because bias, ota, dac and phases have no layout. Rows marked own are
the project's rows beside the locked ones.

| row | limit | worst figure | corner | netlist | run |
|---|---|---|---|---|---|
| gain | 67.9 to 72.1 V/V | 69.75 V/V (69.75 to 69.80) | ff_hot | extracted core | CI run of 4b32ae6 |
| offset | mean plus 3 sigma within 300 uV | -11.3 uV | tt, 30 mismatch samples | extracted core | CI run of 4b32ae6 |
| noise | 20 uV rms | 17.96 uV rms (.noise estimate) | ff_hot, 70 C | extracted core | CI run of 4b32ae6 |
| noise_stretch (stretch) | 10 uV rms | 17.96 uV rms, missed | ff_hot, 70 C | extracted core | CI run of 4b32ae6 |
| dnl | 0.75 LSB | 0.097 LSB | ff_hot | schematic (no gain_core in the bench) | CI run of 4b32ae6 |
| dac_range | 66 Ohm or more | 83.9 Ohm | ss_cold | schematic (no gain_core in the bench) | CI run of 4b32ae6 |
| settling | 20 us | 9.83 us | ss_cold, 70 C | extracted core | CI run of 4b32ae6 |
| supply_current | 400 uA | 201.7 uA | tt | extracted core | CI run of 4b32ae6 |
| model_gain | 1% | 0.082% (0.029 to 0.082) | tt | model, parameters from the extracted core | signoff sim in make nulls at 0385710 |
| main_tt | 2 codes | 1 code | tt | extracted core | CI run of 4b32ae6 |
| main | 2 codes | 1 code | tt and ff_hot | extracted core | CI run of 4b32ae6 |
| stability | 45 deg or more | 79.15 deg (79.15 to 79.20) | tt | extracted core | CI run of 4b32ae6 |
| startup | 50 us | 25.6 us | ss_cold | schematic (no gain_core in the bench) | CI run of 4b32ae6 |
| logic_bench, logic_null, logic_reset | 0 cases, 2 codes, 0 bits | not built (pending) |  | model |  |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 ns, 0 | 997.1 ns, 0.126 ns, 0 violations | slow (setup), fast (hold), standard-cell corners | routed null_search, OpenRCX parasitics | signoff sim flow at 615fa56 |
| logic_bench, logic_null | 0 cases, 2 codes | 1 case, 3 codes, missed (pending): 1 of 1000 noisy nulls 3 codes off | tt | model | signoff sim at 253ae72 |
| logic_reset | 0 bits | 0 bits | tt | the logic alone | signoff sim at 253ae72 |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 ns, 0 | not built (pending) |  |  |  |
| dnl_mismatch (own) | 0.75 LSB | 0.334 LSB | tt, 30 mismatch samples | schematic (no gain_core in the bench) | CI run of 4b32ae6 |
| dac_reach_margin (own) | 78 Ohm or more | 83.9 Ohm | ss_cold | schematic (no gain_core in the bench) | CI run of 4b32ae6 |
| phase_gap (own) | 200 ns or more | 304.5 ns | ff_hot | extracted core | CI run of 4b32ae6 |
| phase_advance (own) | 100 ns or more | 202.4 ns | ff_hot | extracted core | CI run of 4b32ae6 |
| offset_systematic (own) | within 13 uV | 2.01 uV (0.95 at ss_cold, 1.14 at tt) | ff_hot | extracted core | CI run of 4b32ae6 |
| main_one_code (own) | 1 code | 1 code | tt and ff_hot | extracted core | CI run of 4b32ae6 |
| model_null (own) | 2 codes | 1 code | every corner | model, parameters from the extracted core | signoff sim in make nulls at 0385710 |
| model_reach_with_offset (own) | 0 cases | 0 cases | every corner | model, parameters from the extracted core | signoff sim in make nulls at 0385710 |

The channel bench nulls a gauge 47.3 Ohm high and one 46.9 Ohm high, half a code apart at tt, and
judges the worse of the two. At tt the two end on codes 185 and 185 against targets of 186 and 185,
at ss_cold on their targets (199 and 198), and at ff_hot on 174 and 174 against 175 and 174; each
then holds a 400-microstrain step as 7.27 mV. In mismatch sample 24 of the offset row ngspice
stopped at the first clock edge on the bench's own time grid and on a 0.7 us grid, and the run on a
0.5 us grid gave -7.18 uV (design note "Channel runs: ngspice stops at the first clock edge").
Everything not built or not met is listed in signoff/pending, which CI prints.

gain_core as drawn: size and MIM as layout/gain_core.py prints them at commit 29eea28, the rest
from gain_core's sign-off (signoff/gain_core.toml) in the same CI run:

| quantity | drawn | plan's estimate |
|---|---|---|
| size | 420.4 x 563.1 um (0.237 mm2) | the square array of 12 x 12 units, near 0.42 mm on a side, with the sample-and-hold pair and two switch rows below it |
| MIM | 162,138 um2 | under 170,000 um2, against 174,800 um2 of the rule MIM.gR |
| DRC, kit deck with recommended rules | no violation | no violation |
| LVS | 175 devices and 20 ports match | a match |
| wiring from the extraction, capacitance only | 5441 fF | the gain budget allows 0.5% for wiring on C2 |
| gain on the extracted core | 69.75 to 69.80 V/V over the three corners (69.85 at ss_cold on the schematic, signoff sim --schematic at commit 29eea28) | 67.9 to 72.1 V/V |

## Use

    make          # the whole channel at typical: nulls two pre-strained gauges, prints the codes and the held steps
    make layout   # draws gain_core into build/layout/gain_core.gds
    make flow     # null_search through the stock OpenROAD flow in build/flow, with its slacks and route violations
    make test     # what CI runs

`make test` netlists the xschem leaves, compiles the logic, draws gain_core, runs the measurement
scripts' unit tests, the loop bench's Middlebrook lines on a loop of known gain and phase, and the
co-simulation smoke deck of null_search, then runs `signoff run` on each configuration in signoff/ and prints
signoff/pending. `make crossings` runs each block's shortest bench at the crossings
beyond the locked corners (about 15 minutes) and records the figures in sweeps/crossings.txt.
`make spread` runs the whole channel at nine pre-strains across the nulling range at tt, ss_cold
and ff_hot, SPREAD_JOBS runs at a time (2 unless set; each run takes about 5 to 6 minutes), and
records every result in sweeps/spread.txt. At commit 29eea28 all 27 runs ended within one code
of the target, 12 on it and 15 one code below.
`make nulls` runs the model bench at the three corners and then nulls 1,000 gauges on the model at
each, with 20 uV rms of seeded noise a held sample, and records the code errors in sweeps/nulls.txt
(about 2.5 minutes). At commit 0385710 none of the 3,000 nulls ended more than 2 codes off.

The project needs signoff, the sign-off command of this workplace, besides ngspice 45 with
d_cosim and Icarus support, xschem, Icarus Verilog, Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts under $FLOW_HOME, KLayout with its Python module (`$PYTHON_EXE`) and the
IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bias, ota, dac, phases, gain_core |
| spice/ | the levels above: gain_stage, alpine_gauge |
| rtl/ | null_search |
| flow/ | the OpenROAD flow's settings for null_search, its SDC and the timing script of the flow bench |
| model/ | the real-number model of the channel and the ADC's sign decision |
| layout/ | the KLayout script that draws gain_core, and the one that draws its picture |
| benches/ | ngspice testbenches, the bench models (bridge, ADC, co-simulation wrapper) and the Icarus testbenches of the logic |
| scripts/ | measurement scripts run after or around the benches |
| tests/ | unit tests of the scripts, planted faults, test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | crossing and pre-strain runs outside CI, with their records |
| doc/ | design notes, the design review, the datasheet and one note for each design failure |
