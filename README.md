# alpine-gauge

alpine-gauge is the readout channel of one strain gauge for an implantable load logger, on IHP
SG13G2. A quarter bridge of a 5 kOhm gauge (gauge factor 2.1), driven with 100 uA, is amplified
by 70 in an offset-cancelled switched-capacitor stage, and a held sample goes to the chip's ADC
every 500 us. An 8-bit current DAC, set by a successive-approximation search in SystemVerilog,
nulls the gauge's own offset first. The channel runs from 2.8 to 3.3 V between 0 and 70 C and
uses only sg13_hv MOS, rppd resistors and MIM capacitors.

```
 bridge (bench model)                         gain_stage
   bp ──┬──────────────────────────► ┌──────────────────────────────────────┐
   bn ──┼─┬────────────────────────► │ gain_core: switches, C1 C2, Csh Cf   │──► vout ──► ADC (5 pF,
        │ │  outa, outb              │ ota (amplifier)  ota_sh (S/H)        │             sign of vout - vmm)
     ┌──┴─┴──┐  d[7:0] ┌─────────────┐└──────────────────────────────────────┘                 │
     │  dac  │◄───────┤ null_search │◄──────────────────────────────────── cmp ──────────────┘
     └───┬───┘ (vddd) └──────┬──────┘       ▲ p1a p1d p2a p2d ra rd pr ps ph
         │ ib_dac            │ clk 2 kHz ┌──┴─────┐
     ┌───┴────────────────┐  └──────────► phases │◄── ib_ph
     │ bias: ib_amp ib_sh │              └────────┘
     │ vmm (0.4 vdd), vbr │──► gain_stage
     └────────────────────┘
```

Phase 1 (clk high) is split in two. In R, its first 72 us at tt, the amplifier has just left
reset and rests at its reset level plus all that froze on its inputs when its reset switch
opened, and the sample-and-hold takes that level. In S, the rest of phase 1, the bottom plates of
C1 and C1' move from vbr to the bridge and the amplifier's output moves by 70 (v(bp) - v(bn)).
The sample-and-hold, a charge-transfer stage, holds the difference of the two levels, so kT/C,
the op-amp's noise and the switch charge frozen in reset cancel. During phase 2 (clk low) vout
holds vmm + 70 (v(bp) - v(bn)) for the ADC and the amplifier resets and stores its offset. The
switches at the op-amp inputs open on the advanced phases, and the non-inverting inputs carry
twins of every switch and capacitor, so switch charge lands equally on both inputs. The design
notes in doc/ explain the blocks, the note "Output correlated double sampling" the change to two
samples a period, and the datasheet there gives the figures.

## Results

Every figure below comes from the CI run of commit efe2986 (`.ci/run` in a clean clone with an
empty HOME, exit 0 in 1661 s on 8 cores). Its verdict is SIGNOFF PASS for the channel's
configuration (signoff/alpine_gauge.toml) and SIGNOFF OPEN for gain_core's (signoff/gain_core.toml),
whose one row stays in signoff/pending until bias, ota, ota_sh, dac and phases are drawn. gain_core is drawn
(layout/gain_core.py), and every row that simulates it reads its extraction (capacitance only),
with bias, ota, ota_sh, dac and phases from their schematics. signoff prints "met on the
schematic" for those rows, because the other five blocks have no layout. The columns give the least figure, the
one at tt and the greatest over the locked corners (tt: 3.0 V, 37 C; ss_cold: ss, 2.8 V, 0 C, wcs
passives; ff_hot: ff, 3.3 V, 70 C, bcs passives) and the conditions that signoff adds. Rows marked
own are the project's rows beside the specification's.

<!-- rows: written by scripts/datasheet_tables.py, do not edit by hand -->

From the CI run of commit efe2986.

| row | limit | least | tt | greatest | unit | worst at | from | status |
|---|---|---|---|---|---|---|---|---|
| gain | 67.9 to 72.1 | 69.59 | 69.59 | 69.73 | V/V | tt | transistors, core extracted | met |
| offset | within +/-300 | -16.58 | -10.91 | -5.233 | uV | tt, 30 mismatch samples, mean +/- 3 sigma | transistors, core extracted | met |
| noise | at most 20 | 6.407 | 6.547 | 6.801 | uV rms | ff_hot temp=70 | transistors, core extracted (.noise estimate) | met |
| noise_stretch | at most 10 | 6.407 | 6.547 | 6.801 | uV rms | ff_hot temp=70 | transistors, core extracted (.noise estimate) | met (stretch row, gates nothing) |
| dnl | at most 0.75 | 0.09145 | 0.09248 | 0.09728 | LSB | ff_hot | transistors (bias and DAC) | met |
| dac_range | at least 66 | 83.89 | 103.2 | 127.3 | Ohm | ss_cold | transistors (bias and DAC) | met |
| settling | at most 20 | 3.338 | 4.241 to 4.349 | 5.305 | us | ss_cold temp=70 | transistors, core extracted | met |
| supply_current | at most 400 | 107.3 | 107.3 | 107.3 | uA | tt | transistors, core extracted | met |
| model_gain | at most 1 | 0.1561 | 0.1872 | 0.1872 | % | tt | model with the corner's block figures | met |
| main_tt | at most 2 | 1 | 1 | 1 | codes | tt | transistors and logic, core extracted | met |
| main | at most 2 | 1 | 1 | 1 | codes | tt | transistors and logic, core extracted | met |
| stability | at least 45 | 72.4 | 73.28 | 73.85 | deg | ff_hot | transistors, core extracted | met |
| startup | at most 50 | 15.93 | 20.71 | 25.53 | us | ss_cold | transistors (bias) | met |
| logic_bench | at most 0 | 0 | 0 | 0 | cases | tt | logic around the model | met |
| logic_null | at most 2 | 2 | 2 | 2 | codes | tt | logic around the model | met |
| logic_reset | at most 0 | 0 | 0 | 0 | bits | tt | logic | met |
| flow_setup | at least 0 | 996.9 | 996.9 | 996.9 | ns | tt | routed logic | met |
| flow_hold | at least 0 | 0.1273 | 0.1273 | 0.1273 | ns | tt | routed logic | met |
| flow_drc | at most 0 | 0 | 0 | 0 | violations | tt | routed logic | met |
| dnl_mismatch (own) | at most 0.75 | 0.01167 | 0.1533 | 0.2949 | LSB | tt, 30 mismatch samples, mean +/- 3 sigma | transistors (bias and DAC) | met |
| dac_reach_margin (own) | at least 78 | 83.89 | 103.2 | 127.3 | Ohm | ss_cold | transistors (bias and DAC) | met |
| phase_gap (own) | at least 200 | 355.8 | 444.5 | 561.6 | ns | ff_hot | transistors (phase generator) | met |
| phase_advance (own) | at least 100 | 198 | 244.3 | 306.9 | ns | ff_hot | transistors (phase generator) | met |
| phase_gap_split (own) | at least 200 | 355.4 | 441.2 | 551.3 | ns | ff_hot | transistors (phase generator) | met |
| phase_advance_split (own) | at least 100 | 197.7 | 244.6 | 307.8 | ns | ff_hot | transistors (phase generator) | met |
| phase_s (own) | at least 160 | 161.7 | 176.6 | 190.2 | us | ss_cold | transistors (phase generator) | met |
| offset_systematic (own) | within +/-13 | -3.428 | -0.6473 | 2.437 | uV | ss_cold | transistors, core extracted | met |
| reset_length (own) | at least 7 | 8.527 | 8.635 to 9.4 | 9.563 | time constants | ss_cold temp=70 | transistors, core extracted | met |
| main_one_code (own) | at most 1 | 1 | 1 | 1 | codes | tt | transistors and logic, core extracted | met |
| model_null (own) | at most 1 | 1 | 1 | 1 | codes | tt | model with the corner's block figures | met |
| model_reach_with_offset (own) | at most 0 | 0 | 0 | 0 | cases | tt | model with the corner's block figures | met |

<!-- end of rows -->

The channel bench nulls a gauge 47.3 Ohm high and one 46.9 Ohm high, half a code apart at tt, and
judges the worse of the two. At tt the two end on code 186 against targets of 186 and 185, at
ss_cold on 199 and 199 against 199 and 198, and at ff_hot on 175 and 175 against 175 and 174. With
no noise the fine walk dithers between the two codes around the null, and its rounded average is
the upper one. Each null then holds a 400-microstrain step as 7.25 mV. No run was repeated.
signoff/pending lists everything not built or not met.

gain_core as drawn: size and MIM as layout/gain_core.py prints them, the rest from gain_core's
sign-off (signoff/gain_core.toml) in the same CI run:

| quantity | drawn | plan's estimate |
|---|---|---|
| size | 256.9 x 455.3 um (0.117 mm2) | the array of C1, C1', C2 and C2' units of 0.5 pF with the sample-and-hold's units and the switch rows |
| MIM | 59,493 um2 | C1 and C1' near 47,000 um2, the channel under 120,000 um2 |
| DRC, kit deck with recommended rules | no violation | no violation |
| LVS | 192 devices and 26 ports match | a match |
| wiring from the extraction, capacitance only | 3,448 fF | wiring on a 0.5 pF unit moves the gain by about -0.14% |
| gain on the extracted core | 69.59 to 69.73 V/V over the three corners | 67.9 to 72.1 V/V |

The channel's MIM by block, as make test prints it: gain_core 59,493 um2 (drawn), ota 18,660,
ota_sh 6,659, phases 4,361, bias 3,429 and dac 0, in all 92,602 um2, 53% of the kit's
recommended total per chip (rule MIM.gR, 174,800 um2); make test fails above 120,000 um2.
Supply at tt: 107.3 uA (64.9 in the amplifier's op-amp, 20.0 in the sample-and-hold's, 19.7 in
the bias, 1.5 in the DAC, 1.2 in the phase generator). The design note "Output correlated double
sampling" gives the noise by contribution at each corner.

## Use

    make          # the whole channel at typical: nulls two pre-strained gauges, prints the codes and the held steps
    make layout   # draws gain_core into build/layout/gain_core.gds
    make flow     # null_search through the stock OpenROAD flow in build/flow, with its slacks and route violations
    make test     # what CI runs
    make datasheet RUN='CI run of commit 1234abc'   # the datasheet's plots and table of rows from build/signoff

`make test` netlists the xschem leaves, compiles the logic, draws gain_core, runs the measurement
scripts' unit tests, the loop bench's Middlebrook lines on a loop of known gain and phase, and the
co-simulation smoke deck of null_search, then runs `signoff run` on each configuration in signoff/, side by side, and prints
signoff/pending. `make crossings` runs each block's shortest bench at the crossings
beyond the locked corners (about 15 minutes at commit 37028b1, the record's commit) and records the figures in sweeps/crossings.txt; its record and those of make spread and make nulls come from commits before the double sampling and wait for the drawn channel.
`make spread` runs the whole channel at nine pre-strains across the nulling range at tt, ss_cold
and ff_hot, SPREAD_JOBS runs at a time (2 unless set; each run took about 9 to 10 minutes before the double sampling and about 18 now), and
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
