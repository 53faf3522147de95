alpine-gauge design
===================

The channel reads one quarter bridge. The gauge sits on top of the bn arm, so a gauge that grows
by dR lowers v(bn) and gives v(bp) - v(bn) = 25 uA x dR, about 105 uV for 400 microstrain. The
gain stage amplifies that difference by 70 onto vout, and the nulling DAC injects currents into
bn and bp to cancel the gauge's tolerance and pre-strain before a measurement. All figures here
are from the schematic runs named in the README unless a sentence says otherwise.

Timing
------

clk runs at 2 kHz. Phase 1 (clk high) is split into R, the first t_R (72 us at tt), and S, the
rest. In R the amplifier comes out of reset with C1 and C1' still on vbr, and the sample-and-hold
resets and takes that level. In S the bottom plates go to the bridge and the sample-and-hold holds
S minus R. While clk is low (phase 2) the amplifier resets and vout holds for the ADC, which
decides the sign of vout - vmm late in phase 2, and null_search takes that decision on the next
rising clk edge.

| phase | high while | drives |
|---|---|---|
| p1a | phase 1, falls first | sw6, sw6' (S sample) |
| p1d | phase 1 | sw4 and twin |
| p2a | phase 2, falls first | sw3, sw3' (amplifier reset) |
| p2d | phase 2 | sw5 and twin |
| ra | R, falls first at t_R | sw7, sw7' (sample-and-hold reset) |
| rd | R | sw8 and twin |
| pr | phase 2 and R | sw2 and twin |
| ps | S | sw1 and twin |
| ph | S and phase 2 | sw9 and twin |

Every delayed phase falls at least 100 ns after the advanced one of its edge, and the two phases
of each pair (p1d and p2d, rd and ph, ps and pr) are at least 200 ns apart. t_R comes from a ramp
of a bias current into MIM against the drop of a bias current across rppd, so it follows the
amplifier's time constant over the corners. The design note "Phase generator" gives the timer,
the delays and the figures at every corner. Each transmission gate's phase has a complement for
its pmos half.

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
build/layout/gain_core.gds). The switches are one table in the script, a line for each switch
and its twin with sizes, row, slot and nets, so a change to sw3 or its neighbours is made
there.

.. image:: img/gain_core.png

The drawn core, from the GDS by `make layout-picture`: the capacitor array at the top, the two
switch rows and Csh and Csh' below it, and the ports along the bottom edge.

C1, C1', C2 and C2' form one 12 x 12 array of 31.5 um units at a 34 um pitch. C1 takes the
units where row plus column is even and C1' those where it is odd, so the two share one
centroid, and each is the mirror image of the other about the array's vertical axis. C2 and
C2' take the lower two of the four middle units, and the upper two are dummies on vss. A ring of
4 um MIM strips on vss closes the array. Full-size dummy units there would take the layout past
the 174,800 um2 of MIM that the kit's recommended rule MIM.gR allows, and the script stops above
170,000 um2.

Each column of units has two TopMetal2 wires over it (a_inn and a_inp) and two Metal4 wires
under it (c1_bot and c1d_bot). Below the array they meet TopMetal1 and Metal3 buses. On each
half the net whose wires end first takes the upper bus, so the buses change places at the axis,
where each net crosses over its own 34 um bridge. The innermost TopMetal2 wires of a_inn and
a_inp run on to the bottom edge at x = +9 and -9 um.

The switches sit in two rows below the array, the inverting side at +x and each twin at the
mirrored place at -x. The amplifier's row has its drains and sources up towards its tracks, and
the sample-and-hold's row has them down. Between the rows run the phase lines on Metal2, with
vss on both sides, and a Metal5 plate on vss lies under each input wire where it crosses them.
Csh and Csh' sit side by side under the rows, with a 4 um dummy strip at each outer edge, and
the input wires pass between them. Ca fills the free corner at +x beside the port lanes: seven
units on a grid of three by three, whose bottom plates are joined on Metal5 and tied to the vss
tracks beneath. Every port is labelled where its wire meets the bottom edge, which faces the
op-amps and the bridge pins.

The script prints the size and the MIM area, and `signoff run signoff/gain_core.toml` judges
the DRC and the LVS. The size and MIM below are as the script printed them at commit 29eea28;
DRC, LVS and wiring are from gain_core's sign-off in the CI run of commit 4b32ae6.

| quantity | value |
|---|---|
| size | 420.4 x 563.1 um (0.237 mm2) |
| MIM | 162,138 um2: 146,204 um2 in C1, C1', C2, C2', Csh and Csh', 6,946 um2 in Ca, 8,988 um2 in dummy strips |
| DRC, kit deck with recommended rules | no violation |
| LVS | 175 devices and 20 ports match |
| wiring from Magic's extraction, capacitance only | 5441 fF |

The schematic carries no estimated wire loads any more, and every configuration simulates the
extracted core. The twin nets come out of the extraction nearly equal. Each figure below is
the net's wiring capacitance to every other net except its twin, summed from the extracted
netlist that `signoff extract signoff/gain_core.toml` wrote at commit 29eea28.

| net | wiring | twin | wiring |
|---|---|---|---|
| a_inn | 579.5 fF | a_inp | 581.3 fF |
| s_inn | 18.3 fF | s_inp | 18.2 fF |
| c1_bot | 1243.6 fF | c1d_bot | 1243.7 fF |
| c2_bot | 76.8 fF | c2d_bot | 76.6 fF |
| csh_bot | 38.8 fF | cshd_bot | 38.1 fF |

The 1.8 fF between a_inn and a_inp is almost all in their capacitance to vss (337.6 against
339.5 fF), inside the 4 fF that the offset budget allows. a_inn and a_inp also see 844 fF
between each other, from neighbouring top plates of the checkerboard and from each TopMetal2
wire over the plates of the other net. Both inputs stay at vmm in both phases, so this
capacitance moves almost no charge. a_inn sees 187.1 fF of wiring to c1_bot (2.7 fF a unit) and
3.4 fF to c2_bot, so C1 and C2 both grow, by 0.18 and 0.23%.

On the extracted core, with bias, ota, dac and phases from their schematics, the gain bench
gives 69.75 V/V at tt, 69.80 at ss_cold and 69.75 at ff_hot (gain_core's sign-off in the CI run
of commit 4b32ae6). The schematic without wire loads gives 69.85 at ss_cold (`signoff sim
signoff/alpine_gauge.toml gain --corner ss_cold --schematic` at commit 29eea28), so the drawn
wiring costs 0.07% of the gain there, inside the 0.5% budgeted for wiring on C2.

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
| ib_ph | sink of 0.25 uA for the phase generator's timer |
| vmm | 0.4 vdd from 5 x 55 kOhm, 20 pF of pmos in inversion to vdd |
| vbr | vdd / 12 (0.25 V at 3 V) from 12 x 70 kOhm, 20 pF of pmos in inversion to vdd |

The decoupling of vmm and vbr and its C-V over the corners are in the design note "Bias:
decoupling of vmm and vbr, and the timer's sink".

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
