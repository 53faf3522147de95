alpine-gauge design
===================

The channel reads one quarter bridge. The gauge sits on top of the bn arm, so a gauge that grows
by dR lowers v(bn) and gives v(bp) - v(bn) = 25 uA x dR, about 105 uV for 400 microstrain. The
gain stage amplifies that difference by 70 onto vout, and the nulling DAC injects currents into
bn and bp to cancel the gauge's tolerance and pre-strain before a measurement. Each figure here
names its run and says whether it comes from a schematic or an extracted layout.

Timing
------

clk runs at 2 kHz. Phase 1 is the 250 us while clk is high, and it is split in two. In R, the first
t_R (about 72 us at tt), the amplifier has just left reset and rests at its reset level plus
whatever froze on its inputs when sw3 opened. The sample-and-hold resets and takes that level. In
S, the rest of phase 1, the bottom plates of C1 and C1' move from vbr to the bridge, the
amplifier's output moves by 70 (v(bp) - v(bn)) away from its R level, and the sample-and-hold
follows the difference. In phase 2 (clk low) the sample-and-hold holds S minus R on vout, the ADC
decides the sign of vout - vmm late in the phase, and the amplifier resets. null_search takes
that decision on the next rising clk edge.

| phase | high | drives |
|---|---|---|
| p2a | phase 2, falls first at its end | sw3, sw3' (amplifier reset) |
| p2d | phase 2 | sw5 and twin |
| p1a | phase 1, falls first at its end | sw6 and twin (takes the S sample) |
| p1d | phase 1 | sw4 and twin |
| ra | R, falls first at its end | sw7, sw7' (sample-and-hold reset) |
| rd | R | sw8 and twin (Cf on vmm) |
| pr | phase 2 and R | sw2 and twin (C1 on vbr) |
| ps | S | sw1 and twin (C1 on the bridge) |
| ph | S and phase 2 | sw9 and twin (Cf from s_inn to s_out) |

Every delayed phase falls at least 100 ns after the advanced one of its edge, and the two phases
of each pair (p1d and p2d, rd and ph, ps and pr) are at least 200 ns apart. t_R comes from a ramp
of a bias current into MIM against the drop of a bias current across rppd, so it follows the
amplifier's time constant over the corners. The design note "Phase generator" gives the timer,
the delays and the figures at every corner. Each transmission gate's phase has a complement for
its pmos half.

gain_core
---------

gain_core holds every switch and capacitor of the gain stage. C1 is 70 units of 0.5 pF (18.2 um
squares of MIM) and C2 is one more unit, so the gain is set by a ratio of equal units. Csh and Cf
are six units each.

| switch | phase | connects | size |
|---|---|---|---|
| sw1 | ps | C1 bottom to bp | 4/0.45 um nmos |
| sw2 | pr | C1 bottom to vbr | 4/0.45 um nmos |
| sw3 | p2a | a_inn to a_out | 12/0.45 um nmos in two fingers, under 500 Ohm at ss, 0 C, 2.8 V |
| sw4 | p1d | C2 bottom to a_out | 2/0.45 um nmos with 4/0.45 um pmos |
| sw5 | p2d | C2 bottom to vmm | as sw4 |
| sw6 | p1a | Csh bottom to a_out | as sw4 |
| sw7 | ra | s_inn to s_out | 2/0.45 um nmos |
| sw8 | rd | Cf bottom to vmm | 2/0.45 um nmos |
| sw9 | ph | Cf bottom to s_out | as sw4 |

Each switch has a twin on the non-inverting side (sw1' to sw9'), with C1', C2', Csh' and Cf'
equal to their originals. sw1' puts C1' on bn, and the twins of sw4, sw6 and sw9 go to vmm. In
reset and in R the bottom plates of C1 and C1' sit on vbr, a level near the bridge's common mode,
so the op-amp inputs see only the step between vbr and the bridge nodes (about 20 mV) and stay
near vmm in every phase. Charge balance gives an amplifier output that moves by
-(C1/C2)(v(bp) - v(bn)) from R to S for any vbr.

The sample-and-hold is a charge-transfer stage. Csh runs from a_out to its op-amp's inverting
input s_inn and Cf from s_inn to a plate that sits on vmm in R, while sw7 holds the op-amp in
unity feedback, and on s_out from S on. When sw7 opens the op-amp's offset is stored with the R
level, and charge balance at s_inn gives

    vout = vmm - (Csh/Cf) (a_out(S) - a_out(R)) = vmm + 70 (v(bp) - v(bn))

so the sample-and-hold inverts, and C1 takes bp (not bn) so that vout still rises with
v(bp) - v(bn). In phase 2 sw6 has let go of a_out, Csh's bottom plate floats, and the amplifier
can reset without touching the held charge.

Everything that froze on the amplifier's inputs when sw3 opened is in both a_out(R) and a_out(S)
and cancels: the kT/C of C1 and C1', the op-amp's wideband noise, and sw3's channel charge. That
is why C1 is now set by gain accuracy and settling rather than by kT/C, why Ca (which kept a_out
still while sw3 opened, design note "Gain stage: systematic offset from sw3 opening into a bare
op-amp output") has gone, and why R must last long enough for sw3's kick to settle before the R
sample (the project's row reset_length, seven time constants of the phase-1 loop or more).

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
spreads from 0.815 to 1.232 of its tt value over the corners (ib_amp 4.06, 4.98 and 6.14 uA at
ss_cold, tt and ff_hot in the startup bench, `signoff sim signoff/alpine_gauge.toml startup` on
the schematic at commit b7e0fc6) and does not depend on the mobility.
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
2/100 um pmos at 32.4 nA at tt, worth 8 LSB, and the reference is 15 cells on ib. Bits 3 to 7 are 1 to
16 cells in parallel, and bits 2, 1 and 0 are 2, 4 and 8 cells in series, the series and parallel
division of the datalogger book's DAC (chapter 4). Each bit has a cascode and a pmos switch pair,
and each input has an inverter on vddd and a level shifter to vdd. The LSB is 4.05 nA at tt (full scale
1031.5 nA in the dac bench on the schematic at commit b4cf1b7), or 20 uV at the bridge. Each run
of parallel unit cells is one multi-finger device in the netlist, with a finger per cell. Code 128 puts one LSB more into bn than into bp, and a higher code lowers
v(bp) - v(bn). The sheets of the bias and the DAC are written by tools/sheets, because their
arrays are long.

ota
---

Both op-amps are Miller two-stage designs with a pmos input pair, a degenerated nmos mirror, an
nmos second stage and Cc on MIM with an rppd nulling resistor, each on its own 5 uA at ib. ota,
the amplifier's, draws 65 uA with 28 pF of Cc and gives 20.5 kHz of beta x GBW in phase 1 at tt.
ota_sh, the sample-and-hold's, draws 20 uA with 10 pF. The design note "Op-amps" gives their
sizes, noise and the ota bench's figures at the three corners.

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
stock OpenROAD flow"). On the routed layout the code is valid 3.12 ns after the rising clk edge at
the slow corner (setup slack 996.88 ns of 1 us in the flow bench of the CI run of a5d8072; the
logic has not changed since), against the 1 us that the amplifier's settling allows.
