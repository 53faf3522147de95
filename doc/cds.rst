Output correlated double sampling
=================================

The channel that first met the specification (CI run of commit a5d8072) had two figures that kept
it off a chip. Its noise was 17.96 uV at ff_hot and 70 C, of which 17.4 uV was charge frozen at
the end of reset: kT/C of C1 and C1' and the op-amp's wideband noise in unity feedback. And its
netlists held about 304,100 um2 of MIM, 1.74 times the kit's recommended total per chip (rule
MIM.gR, 174,800 um2). Both came from one term, so the channel now removes that term rather than
buying capacitance against it: phase 1 is split into R and S, and the sample-and-hold holds the
difference of the amplifier's two levels. This note gives the reasons and the figures. The
circuit itself is in the design notes "alpine-gauge design" (timing, gain_core), "Op-amps",
"Phase generator", "Bias" and "gain_core layout". Every figure below comes from the CI run named
under "Figures", with gain_core extracted from its layout (capacitance only) and bias, ota,
ota_sh, dac and phases from their schematics, unless a line says otherwise.

What changed
------------

| block | before | after | why |
|---|---|---|---|
| phases | p1 and p2, each with an advanced and a delayed edge | p1 split into R (t_R from the clk rise) and S; the pairs ra/rd, pr/ps and rd/ph with their own non-overlap and advance | R takes the frozen level, S the signal; t_R from a bias current into MIM against rppd follows the loop's time constant |
| gain_core | C1 and C1' 70 units of 1.49 pF each for kT/C, Ca of 10.4 pF on the amplifier's output, 162,138 um2 of MIM drawn | C1 and C1' 70 units of 0.5 pF, C2 one unit; Ca gone; a charge-transfer sample-and-hold: Csh from a_out, Cf on vmm in R and on s_out in S, six units each | the difference S - R cancels kT/C, the op-amp noise and the switch charge frozen in reset, so C1 follows gain accuracy |
| bp and bn | C1 took bn in phase 1 | C1 takes bp in S, C1' bn | the charge-transfer stage inverts (-Csh/Cf), so vout still rises with v(bp) - v(bn) |
| ota | one design for both op-amps: an nmos second stage of 50 uA and 80 pF of MIM compensation | ota: 65 uA, Cc 28 pF on MIM, larger and longer mirror and input pair for 1/f | beta x GBW of 15 kHz or more at every corner, 1/f through the double sampling near 3 uV |
| ota_sh | (shared) | its own leaf: 20 uA, Cc 10 pF | sized for its own load and a noise that reaches the input divided by 70 |
| bias | vmm and vbr decoupled by 20 pF of MIM each | 45 fingers of 10 x 10 um pmos to vdd on each | more than 1 V across each, so the channel of the pmos is inverted |

MIM by block
------------

`make mim` adds the MIM of the netlists (gain_core's from its layout script) and fails above
120,000 um2:

| block | MIM um2 |
|---|---|
| gain_core (drawn) | 59,493 |
| ota | 18,660 |
| ota_sh | 6,659 |
| phases | 4,361 |
| bias | 3,429 |
| dac | 0 |
| channel | 92,602 |

The channel holds 53% of MIM.gR, against 174% before.

Figures
-------

All figures here are from the CI run of commit efe2986 (`.ci/run` in a clean clone), with
gain_core extracted from its layout and bias, ota, ota_sh, dac and phases from their schematics.
The stage's rows hold at every corner; the datasheet's table gives each with its limit.

Noise per held sample, referred to the input, at 70 C (rows noise, at most 20 uV, and
noise_stretch, at most 10 uV; the plan's target was 7 uV at ff_hot). The noise bench estimates
it from .noise, as ngspice has no periodic noise analysis: the amplifier's output spectrum in the
phase-1 state, weighted by 4 sin^2(pi f T) with T the time between the R and S samples that the
phases deck gives at the corner, and divided by the gain; the sample-and-hold's own noise frozen
at the end of R (from the charge on its summing node, device by device) and its noise in hold,
each divided by the gain of 70. The total is their root sum of squares.

| corner | T (us) | amplifier, R and S | S/H frozen in R | S/H in hold | total |
|---|---|---|---|---|---|
| ss_cold | 161.7 | 5.68 | 2.77 | 1.05 | 6.41 uV |
| tt | 176.9 | 5.76 | 2.93 | 1.06 | 6.55 uV |
| ff_hot | 190.7 | 5.92 | 3.17 | 1.08 | 6.80 uV |

Before the change the same row read 16.93 to 17.96 uV, 17.4 uV of it frozen in reset.

t_R against the time constant of the amplifier's phase-1 loop (row reset_length, at least 7),
from the settle bench, which reads tau from a_out's approach to its S level after ps rises:

| corner | temp | t_R (us) | tau (us) | t_R / tau |
|---|---|---|---|---|
| ss_cold | 0 C | 87.38 | 9.45 | 9.24 |
| ss_cold | 70 C | 88.34 | 10.36 | 8.53 |
| tt | 0 C | 72.29 | 7.69 | 9.40 |
| tt | 70 C | 73.08 | 8.46 | 8.63 |
| ff_hot | 0 C | 58.64 | 6.13 | 9.56 |
| ff_hot | 70 C | 59.27 | 6.71 | 8.83 |

S lasts 161.7, 176.6 and 190.2 us at ss_cold, tt and ff_hot (row phase_s, at least 160): the
least margin of the stage, 1.7 us at ss_cold.

Offset: systematic -0.65, -3.43 and +2.44 uV at tt, ss_cold and ff_hot (own row
offset_systematic, within 13 uV); with mismatch at tt, 30 samples, -16.6 to -5.2 uV as mean -/+ 3
sigma (row offset, within 300 uV). Ca went without the systematic offset growing, since what sw3
leaves on a_out is part of the R level and cancels.

Gain: 69.59, 69.62 and 69.73 V/V at tt, ss_cold and ff_hot (67.9 to 72.1); the model follows to
0.19% at most (row model_gain). The gain bench prints an amplifier sign of -1 and a channel sign
of +1 at every corner, and the model takes its signs from there.

Supply at tt: 107.3 uA (row supply_current; the plan's target 150, its aim 100): the amplifier's
op-amp 64.9, the sample-and-hold's 20.0, bias 19.7, DAC 1.5, phase generator 1.2 uA.

The whole channel, with null_search in Icarus, nulls both pre-strained gauges to within one code
at every corner (rows main_tt, main and main_one_code) with no repeated run.

CI time: the CI run of efe2986 took 1661 s (27.7 minutes) on 8 cores, against 23 minutes
before the change and 30 that the work allowed. A second CI run at commit 44c7a9b, whose netlists
and benches are the same (it changed only how the sheet generators write their attributes), gave
the same figures in 1879 s (31.3 minutes), so the 30 minutes are not held from run to run. Each transient bench of the whole channel costs
about three times as much a period as before: the stage has about ten switch events a period in
place of six, and the phase generator grew with the split. ngspice spends two thirds of its time
in the PSP model of the MOS devices (perf on a 0.4 ms run of the channel deck, outside the
project), so the time goes with the count of devices and of time points. To bring it back: each
run of matched units is one multi-finger device (phases, bias and DAC, 526 to 343 devices, with
the same gate area), the phases deck runs on 0.1 us steps in place of 20 ns and the settle bench
on 0.5 us with interpolated crossings (each checked against the finer grid; design note "Phase
generator bench: ideal levels on the core's capacitors stop ngspice" and the settle bench's
deck), reset_length reads the settling row's runs, the two configurations run side by side, and
each channel run's DAC sweep runs beside it. The whole channel's 30 sample periods still take
about 24 to 27 minutes in CI and are the longest path. Not tried
for CI time: a looser ngspice tolerance (reltol 1e-4 holds the uV offsets), or trtol above 1
(ngspice sets it to 1 where XSPICE parts are present; copies of the channel deck outside the
project stopped on "timestep too small" at the end of R with trtol 7 and no XSPICE parts, and in
the power-up with trtol 3 and a 2 us maximum step).

Attempts and failures
---------------------

The design notes under doc/failures keep each attempt that missed, with its figures:

- "Op-amp for double sampling: first sizing short of beta x GBW, margin and noise" (ota)
- "Sample-and-hold op-amp: white noise in hold twice the budget" (ota_sh)
- "Phase generator bench: ideal levels on the core's capacitors stop ngspice", with the step of the
  phases bench
- "Channel runs: ngspice stops at the first clock edge", with the clk line's 0.5 pF that ended
  the stops at rising clk edges in the new channel
- "Logic bench: the twin read the amplifier's level after the amplifier's sign changed"

Left as it is
-------------

- vmm and vbr are still kicked by about 100 mV at the start of reset after the largest held
  sample (design note "vbr and vmm after a held sample"), and with the pmos decoupling tied to
  vdd they follow vdd above about 120 kHz. Within one channel both cancel; the datasheet says
  they must not be shared or loaded.
- S has 1.7 us of margin at ss_cold (161.7 us against 160).
