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

Each figure is the worst over the locked corners (tt: 3.0 V, 37 C; ss_cold: ss, 2.8 V, 0 C, wcs passives;
ff_hot: ff, 3.3 V, 70 C, bcs passives) from the CI run of commit 4fb1a4e (`.ci/run` in a clean clone,
SIGNOFF OPEN, 15 minutes on 8 cores). Rows marked own are the project's rows beside the locked ones.
gain_core has been drawn since (layout/gain_core.py), and every configuration now simulates its
extraction, but every figure here is from the schematic netlists of that run. A whole run of
signoff/alpine_gauge.toml on the extracted core (62 minutes with two jobs) ended SIGNOFF OPEN
with the same open rows, with a gain of 69.41 V/V at ss_cold and an offset of 32.6 uV.

| row | limit | worst figure | corner | netlist | run |
|---|---|---|---|---|---|
| gain | 67.9 to 72.1 V/V | 69.61 V/V | ss_cold | schematic | CI run of 4fb1a4e |
| offset | mean plus 3 sigma within 300 uV | 39.4 uV | tt, 30 mismatch samples | schematic | CI run of 4fb1a4e |
| noise | 20 uV rms | 18.18 uV rms (.noise estimate) | ff_hot, 70 C | schematic | CI run of 4fb1a4e |
| noise_stretch (stretch) | 10 uV rms | 18.18 uV rms, missed | ff_hot, 70 C | schematic | CI run of 4fb1a4e |
| dnl | 0.75 LSB | 0.097 LSB | ff_hot | schematic | CI run of 4fb1a4e |
| dac_range | 66 Ohm or more | 83.9 Ohm | ss_cold | schematic | CI run of 4fb1a4e |
| settling | 20 us | 9.81 us | ss_cold, 70 C | schematic | CI run of 4fb1a4e |
| supply_current | 400 uA | 201.7 uA | tt | schematic | CI run of 4fb1a4e |
| model_gain | 1% | not built (pending) |  | model |  |
| main_tt | 2 codes | 1 code | tt | schematic | CI run of 4fb1a4e |
| main | 2 codes | 2 codes | ff_hot | schematic | CI run of 4fb1a4e |
| stability | 45 deg or more | 79.55 deg (79.56 at tt, 79.67 at ss_cold) | ff_hot | schematic | signoff sim of the loop bench at b20a0c0 |
| startup | 50 us | 25.6 us | ss_cold | schematic | CI run of 4fb1a4e |
| logic_bench, logic_null, logic_reset | 0 cases, 2 codes, 0 bits | not built (pending) |  | model |  |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 ns, 0 | not built (pending) |  |  |  |
| dnl_mismatch (own) | 0.75 LSB | 0.334 LSB | tt, 30 mismatch samples | schematic | CI run of 4fb1a4e |
| dac_reach_margin (own) | 78 Ohm or more | 83.9 Ohm | ss_cold | schematic | CI run of 4fb1a4e |
| phase_gap (own) | 200 ns or more | 304.5 ns | ff_hot | schematic | CI run of 4fb1a4e |
| phase_advance (own) | 100 ns or more | 202.4 ns | ff_hot | schematic | CI run of 4fb1a4e |

The channel run nulls a gauge 47.3 Ohm high: at tt it ends at code 187 against a target of 186
and then holds a 400-microstrain step as 7.29 mV at vout. Everything not built or not met is listed in
signoff/pending, which CI prints.

Two benches have changed since that run. The channel bench now also nulls a gauge 46.9 Ohm high,
half a code from the first at tt, and judges the worse of the two. In signoff sim of commit
3e8e88e the second ends 2 codes off at tt and ss_cold and 3 codes off at ff_hot, so row main is
missed there and stands in signoff/pending. The gain bench now steps the gauge by 42 Ohm in place
of 4.2 Ohm, because the smaller step read the gain only to about 0.4% (design note "Time step of
the gain bench"). In signoff sim of commit 23580d6 it gives 69.85 V/V at ss_cold, 69.88 at tt and
69.89 at ff_hot.

## Use

    make          # the whole channel at typical: nulls two pre-strained gauges, prints the codes and the held steps
    make layout   # draws gain_core into build/layout/gain_core.gds
    make test     # what CI runs

`make test` netlists the xschem leaves, compiles the logic, draws gain_core, runs the measurement
scripts' unit tests, the loop bench's Middlebrook lines on a loop of known gain and phase, and the
logic's Icarus tests, then runs `signoff run` on each configuration in signoff/ and prints
signoff/pending. `make crossings` runs each block's shortest bench at the crossings
beyond the locked corners (about 15 minutes) and records the figures in sweeps/crossings.txt.
`make spread` runs the whole channel at nine pre-strains across the nulling range at tt, ss_cold
and ff_hot, two runs at a time (about 90 minutes), and records every result in sweeps/spread.txt.

The project needs signoff, the sign-off command of this workplace, besides ngspice 45 with
d_cosim and Icarus support, xschem, Icarus Verilog, Yosys, KLayout with its Python module
(`$PYTHON_EXE`) and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bias, ota, dac, phases, gain_core |
| spice/ | the levels above: gain_stage, alpine_gauge |
| rtl/ | null_search |
| layout/ | the KLayout script that draws gain_core, and the one that draws its picture |
| benches/ | ngspice testbenches and the bench models (bridge, ADC, co-simulation wrapper) |
| scripts/ | measurement scripts run after or around the benches |
| tests/ | unit tests of the scripts, Icarus tests of the logic, planted faults, test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | crossing and pre-strain runs outside CI, with their records |
| doc/ | design notes, the design review, the datasheet and one note for each design failure |
