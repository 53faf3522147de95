alpine-gauge design
===================

The channel reads one quarter bridge. The gauge sits on top of the bn arm, so a gauge that grows
by dR lowers v(bn) and gives v(bp) - v(bn) = 25 uA x dR, about 105 uV for 400 microstrain. The
gain stage amplifies that difference by 70 onto vout, and the nulling DAC injects currents into
bn and bp to cancel the gauge's tolerance and pre-strain before a measurement. All figures here
are from the schematic runs named in the README unless a sentence says otherwise.

Timing
------

clk runs at 2 kHz. While it is high (phase 1) the amplifier amplifies and the sample-and-hold
tracks the amplifier's output. While it is low (phase 2) the amplifier resets and the
sample-and-hold holds, so vout is valid for the 250 us of phase 2. The ADC decides the sign of
vout - vmm late in phase 2, and null_search takes that decision on the next rising clk edge.

| phase | high while | drives |
|---|---|---|
| p1a | clk high, falls first | sw7, sw7' (sample-and-hold feedback) |
| p1d | clk high, falls about 0.25 us after p1a | sw1, sw4, sw6 and twins |
| p2a | clk low, falls first | sw3, sw3' (amplifier reset) |
| p2d | clk low, falls about 0.25 us after p2a | sw2, sw5, sw8 and twins |

p1d and p2d never overlap, with about 0.37 us between them at tt (0.30 us at ff_hot). Each phase
has a complement for the pmos halves of the transmission gates.

gain_core
---------

gain_core holds every switch and capacitor of the gain stage. C1 is 70 units of 1.49 pF
(31.5 um squares of MIM) and C2 is one more unit, so the gain is set by a ratio of equal units.

| switch | phase | connects | size |
|---|---|---|---|
| sw1 | p1d | C1 bottom to bn | 4/0.45 um nmos |
| sw2 | p2d | C1 bottom to vbr | 4/0.45 um nmos |
| sw3 | p2a | a_inn to a_out | 12/0.45 um nmos in two fingers, under 500 Ohm at ss, 0 C, 2.8 V |
| sw4 | p1d | C2 bottom to a_out | 2/0.45 nmos with 4/0.45 pmos |
| sw5 | p2d | C2 bottom to vmm | as sw4 |
| sw6 | p1d | Csh bottom to a_out | as sw4 |
| sw7 | p1a | s_inn to s_out | 4/0.45 um nmos |
| sw8 | p2d | Csh bottom to s_out | as sw4 |

Each switch has a twin on the non-inverting side (sw1' to sw8'), with C1', C2' and Csh' equal to
their originals. sw1' puts C1' on bp, and the twins of sw4, sw6 and sw8 go to vmm. In reset the
bottom plates of C1 and C1' go to vbr, a level near the bridge's common mode, so the op-amp
inputs see only the few millivolts between vbr and the bridge nodes and stay at vmm in both
phases. Charge balance then gives vout = vmm + (C1/C2)(v(bp) - v(bn)) for any vbr.

The sample-and-hold stores its own op-amp's offset while it tracks (sw7 closed), and turns Csh
onto its output in hold (sw8), so its offset cancels and its gain is one.

Ca, seven more units (10.4 pF) from a_out to vss, keeps a_out still while sw3 opens. Without it
sw3's channel charge kicked the bare op-amp output down by about 50 mV during the 0.6 ns fall of
p2a, and sw3 pulled charge off a_inn as it went, while sw3' opened into vmm's 20 pF and barely
moved it. That left 27 to 70 uV of input offset over the corners (design note "Gain stage:
systematic offset from sw3 opening into a bare op-amp output"). With Ca the two switches open
into equally stiff nodes, and the systematic offset is about 1 uV.

gain_core layout
----------------

gain_core is drawn by layout/gain_core.py from the kit's PCells (`make layout` writes
build/layout/gain_core.gds). C1, C1', C2 and C2' form one 12 x 12 array of 18.2 um units in a
checkerboard with C2 and C2' at its centre, and Csh, Cf and their twins form two mirrored blocks
of 3 x 4 units below the switch rows, with the op-amp inputs running down between them. Every
twin is the mirror image of its original about the axis. The drawn core is 256.9 x 455.3 um with
59,493 um2 of MIM, passes DRC with the recommended rules and matches its schematic (192 devices and
26 ports) in `signoff run signoff/gain_core.toml --only drc,lvs,pex` at commit 92f470e. The design
note "gain_core layout" gives the floorplan, the matching and the wiring of every twin pair from
the extracted layout.

bias
----

The bias is a beta multiplier with cascoded mirrors, 2 uA a branch at tt through a 37 kOhm rppd
with a device ratio of 4, in moderate inversion. Its current goes roughly as kT/(qR), so it
spreads from 0.79 to 1.23 of its tt value over the corners and does not depend on the mobility.
The lowest current is therefore the same with slow or fast transistors, at 0 C with wcs
resistors. A weak pull-up holds the start-up node high until vn rises, so the core starts at any
supply ramp. The op-amp sinks take vn through 400 kOhm and 5 pF, because the core's current noise
otherwise doubles the noise sampled on the amplifier's inputs.

| port | meaning at tt |
|---|---|
| ib_amp, ib_sh | sinks of 5 uA, one for each op-amp |
| ib_dac | sink of 0.5 uA for the DAC reference |
| vmm | 0.4 vdd from 5 x 55 kOhm, 20 pF of MIM |
| vbr | vdd / 12 (0.25 V at 3 V) from 12 x 70 kOhm, 20 pF of MIM |

dac
---

The DAC steers binary-weighted currents into bn (bit at 1) or bp (bit at 0). The unit cell is a
2/100 um pmos at 33.6 nA, worth 8 LSB, and the reference is 15 cells on ib. Bits 3 to 7 are 1 to
16 cells in parallel, and bits 2, 1 and 0 are 2, 4 and 8 cells in series, the series and parallel
division of the datalogger book's DAC (chapter 4). Each bit has a cascode and a pmos switch pair,
and each input has an inverter on vddd and a level shifter to vdd. The LSB is 4.05 nA at tt, or
20 uV at the bridge. Code 128 puts one LSB more into bn than into bp, and a higher code lowers
v(bp) - v(bn). The sheets of the bias and the DAC are written by tools/sheets, because their
arrays are long.

ota
---

The op-amp is a Miller two-stage design with a pmos input pair (200/1 um, 17.5 uA a side), an
nmos mirror load, an nmos second stage of 50 uA and 80 pF of MIM compensation with a 2.65 kOhm
rppd nulling resistor. It takes 5 uA at ib from the bias block and draws about 90 uA. The ota
bench gives 93 dB of DC gain and 567 kHz of GBW at tt.

Logic
-----

null_search updates the code on the rising clk edge from the decision that the ADC latched in
the phase 2 before. A search begins at code 128 and decides one bit a period from the MSB. Then
fine steps move the code by one on every sample, up while vout is above vmm and down while it is
below. After four samples to reach the null, the walk dithers about it for 16 more, and the result
is the rounded average of those 16 codes. That finds the null to within 2 codes with 20 uV rms of
noise on a 12.9 uV code, where single decisions or short votes did not (design note "Nulling logic:
at the noise limit and the least reach some nulls ended 3 codes off"). The code never wraps, and
range_err is asserted with done when the walk pushed outward at code 0 or 255 in more than half of
the 16 samples. A search takes 28 periods. The design note "Logic benches" gives the testbench
around the model, its cases and its figures.

| port | direction | meaning |
|---|---|---|
| clk | in | 2 kHz sample clock |
| rst_n | in | reset, active low, asserted at once and released on the second rising clk edge after it rises; code goes to 128 |
| start | in | a search begins on the first rising clk edge that sees start high after it was low |
| cmp | in | 1 when vout is above vmm |
| code[7:0] | out | DAC code |
| busy | out | high during a search |
| done | out | high from the end of a search until the next start |
| range_err | out | with done: the null lies beyond code 0 or 255 |

The stock OpenROAD flow routes null_search on ihp-sg13g2 (design note "Closing null_search in the
stock OpenROAD flow"). On the routed layout the code is valid 2.9 ns after the rising clk edge at
the slow corner, against the 1 us that the amplifier's settling allows.
