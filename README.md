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

Every figure below comes from the CI run of commit 2d8ec5c (`.ci/run` in a clean clone with an
empty HOME, exit 0 in 1212 s on 8 cores). Its verdict is SIGNOFF PASS for the channel's
configuration (signoff/alpine_gauge.toml) and SIGNOFF OPEN for gain_core's (signoff/gain_core.toml),
whose one row stays in signoff/pending until bias, ota, dac and phases are drawn. gain_core is drawn
(layout/gain_core.py), and every row that simulates it reads its extraction (capacitance only),
with bias, ota, dac and phases from their schematics. signoff prints "met on the schematic" for
those rows, because the other four blocks have no layout. The columns give the least figure, the
one at tt and the greatest over the locked corners (tt: 3.0 V, 37 C; ss_cold: ss, 2.8 V, 0 C, wcs
passives; ff_hot: ff, 3.3 V, 70 C, bcs passives) and the conditions that signoff adds. Rows marked
own are the project's rows beside the specification's.

<!-- rows: written by scripts/datasheet_tables.py, do not edit by hand -->

From the CI run of commit 2d8ec5c.

| row | limit | least | tt | greatest | unit | worst at | from | status |
|---|---|---|---|---|---|---|---|---|
| gain | 67.9 to 72.1 | 69.75 | 69.75 | 69.8 | V/V | ff_hot | transistors, core extracted | met |
| offset | within +/-300 | -11.29 | -7.818 | -4.348 | uV | tt, 30 mismatch samples, mean +/- 3 sigma | transistors, core extracted | met |
| noise | at most 20 | 16.93 | 17.41 | 17.96 | uV rms | ff_hot temp=70 | transistors, core extracted (.noise estimate) | met |
| noise_stretch | at most 10 | 16.93 | 17.41 | 17.96 | uV rms | ff_hot temp=70 | transistors, core extracted (.noise estimate) | missed (stretch row, gates nothing) |
| dnl | at most 0.75 | 0.09145 | 0.09248 | 0.09728 | LSB | ff_hot | transistors (bias and DAC) | met |
| dac_range | at least 66 | 83.9 | 103.2 | 127.3 | Ohm | ss_cold | transistors (bias and DAC) | met |
| settling | at most 20 | 6.319 | 7.832 to 8.124 | 9.83 | us | ss_cold temp=70 | transistors, core extracted | met |
| supply_current | at most 400 | 201.7 | 201.7 | 201.7 | uA | tt | transistors, core extracted | met |
| model_gain | at most 1 | 0.02874 | 0.08215 | 0.08215 | % | tt | model with the corner's block figures | met |
| main_tt | at most 2 | 1 | 1 | 1 | codes | tt | transistors and logic, core extracted | met |
| main | at most 2 | 1 | 1 | 1 | codes | tt | transistors and logic, core extracted | met |
| stability | at least 45 | 79.15 | 79.15 | 79.2 | deg | tt | transistors, core extracted | met |
| startup | at most 50 | 15.91 | 20.67 | 25.59 | us | ss_cold | transistors (bias) | met |
| logic_bench | at most 0 | 0 | 0 | 0 | cases | tt | logic around the model | met |
| logic_null | at most 2 | 2 | 2 | 2 | codes | tt | logic around the model | met |
| logic_reset | at most 0 | 0 | 0 | 0 | bits | tt | logic | met |
| flow_setup | at least 0 | 996.9 | 996.9 | 996.9 | ns | tt | routed logic | met |
| flow_hold | at least 0 | 0.1273 | 0.1273 | 0.1273 | ns | tt | routed logic | met |
| flow_drc | at most 0 | 0 | 0 | 0 | violations | tt | routed logic | met |
| dnl_mismatch (own) | at most 0.75 | -0.03153 | 0.1513 | 0.3342 | LSB | tt, 30 mismatch samples, mean +/- 3 sigma | transistors (bias and DAC) | met |
| dac_reach_margin (own) | at least 78 | 83.9 | 103.2 | 127.3 | Ohm | ss_cold | transistors (bias and DAC) | met |
| phase_gap (own) | at least 200 | 304.5 | 370.5 | 443.8 | ns | ff_hot | transistors (phase generator) | met |
| phase_advance (own) | at least 100 | 202.4 | 246.6 | 295.7 | ns | ff_hot | transistors (phase generator) | met |
| offset_systematic (own) | within +/-13 | 0.953 | 1.14 | 2.013 | uV | ff_hot | transistors, core extracted | met |
| main_one_code (own) | at most 1 | 1 | 1 | 1 | codes | tt | transistors and logic, core extracted | met |
| model_null (own) | at most 2 | 1 | 1 | 1 | codes | tt | model with the corner's block figures | met |
| model_reach_with_offset (own) | at most 0 | 0 | 0 | 0 | cases | tt | model with the corner's block figures | met |

<!-- end of rows -->

The channel bench nulls a gauge 47.3 Ohm high and one 46.9 Ohm high, half a code apart at tt, and
judges the worse of the two. At tt the two end on code 186 against targets of 186 and 185, at
ss_cold on 200 and 199 against 199 and 198, and at ff_hot on 175 and 175 against 175 and 174. With
no noise the fine walk dithers between the two codes around the null, and its rounded average is
the upper one. Each null then holds a 400-microstrain step as 7.27 mV. In mismatch sample 24 of the
offset row ngspice stopped at the first clock edge on the bench's own time grid and on a 0.7 us
grid, and the run on a 0.5 us grid finished (design note "Channel runs: ngspice stops at the first
clock edge"). signoff/pending lists everything not built or not met.

gain_core as drawn: size and MIM as layout/gain_core.py prints them, the rest from gain_core's
sign-off (signoff/gain_core.toml) in the same CI run:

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
    make datasheet RUN='CI run of commit 1234abc'   # the datasheet's plots and table of rows from build/signoff

`make test` netlists the xschem leaves, compiles the logic, draws gain_core, runs the measurement
scripts' unit tests, the loop bench's Middlebrook lines on a loop of known gain and phase, and the
co-simulation smoke deck of null_search, then runs `signoff run` on each configuration in signoff/ and prints
signoff/pending. `make crossings` runs each block's shortest bench at the crossings
beyond the locked corners (about 15 minutes) and records the figures in sweeps/crossings.txt.
`make spread` runs the whole channel at nine pre-strains across the nulling range at tt, ss_cold
and ff_hot, SPREAD_JOBS runs at a time (2 unless set; each run takes about 9 to 10 minutes), and
records every result in sweeps/spread.txt. At commit e72f337 (the tree held only the new record
of make nulls beyond it) all 27 runs ended within one code of the target, 15 on it and 12 one code
off, and two of them (tt at -61.8 Ohm, ff_hot at -7.9 Ohm) were repeated once after ngspice
stopped at the first clock edge.
`make nulls` runs the model bench at the three corners and then nulls 1,000 gauges on the model at
each, with 20 uV rms of seeded noise a held sample, and records the code errors in sweeps/nulls.txt
(about 2.5 minutes). At commit e72f337 none of the 3,000 nulls ended more than one code off.

The project needs signoff, the sign-off command of this workplace, besides ngspice 45 with
d_cosim and Icarus support, xschem, Icarus Verilog, Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts under $FLOW_HOME, KLayout with its Python module (`$PYTHON_EXE`) and the
IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bias, ota, ota_sh, dac, phases, gain_core |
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
