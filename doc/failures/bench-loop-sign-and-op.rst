Loop bench: a sign in the current injection, and the operating point at 0 C
==========================================================================

Sign of the current ratio
-------------------------

The loop bench took Ti, the current ratio of Middlebrook's method, with the wrong sign. The
formula had been checked on a known loop (an amplifier of -100 with 1 kOhm out, a 10 kOhm
divider of 1/10, T = 9.09), but the bench's lines did not copy it exactly. With the sign wrong
the same check reads 11.4. In the bench the reset loop read 85.3 deg at tt where it has 79.6
deg. Ti is now i(vz)/(1 - i(vz)), which gives 9.09 on the known loop.

Nothing in make test would have caught the wrong sign, so the injections and the formulas now
live in one file, benches/middlebrook.inc, which the loop bench includes once for each loop. The
deck tests/cases/middlebrook_loop.sp includes the same file around a loop of controlled sources
whose answer is known: a gain of 1000 with poles at 1 kHz and 100 kHz, 2.5 kOhm out, into a
9k/1k divider, so T = 80 at DC. `make middlebrook-test` (part of make test) runs it and compares
its figures with the analytic loop gain. It fails when ngspice fails, when a figure is missing,
or when a figure is off by more than 0.02 dB, 0.5% of the crossover or 0.1 deg.

| lines | a0 | crossover | phase margin |
|---|---|---|---|
| analytic | 38.062 dB | 66.58 kHz | 57.20 deg |
| benches/middlebrook.inc | 38.062 dB | 66.66 kHz | 57.20 deg |
| copy with the sign of Ti flipped | 42.56 dB | 74.25 kHz | 92.37 deg |
| copy with the sign of Tv flipped | 42.44 dB | 62.23 kHz | -144.2 deg |
| copy with T doubled | 44.08 dB | 108.6 kHz | 43.22 deg |

The crossover reads 0.1% high because ngspice interpolates linearly between the 20 points a
decade. The broken copies are not kept, and their printouts are in tests/cases for the unit
tests of the checking script.

Operating point at 0 C
----------------------

At ss_cold (ss, 2.8 V, 0 C, wcs passives) Newton, gmin stepping and source stepping all failed,
and ngspice's transient fallback ended with vmm at 0.98 V instead of 1.12 V and vbr at 0.51 V.
The bench's check caught it and printed no phase margin. The two cold crossings with wcs
passives failed the same way.

The circuit has its operating point there. Started from the values of a converged run, Newton
lands on vmm = 1.120 V, 4.06 uA into each op-amp bias and every op-amp output at vmm. Raising
the shunt conductance a hundredfold (rshunt 1e11) moves no node by more than 1.6 mV, so no node
hangs on leakage. What is missing is a path from zero. At 0 C the bias has a fold near its
start-up threshold. In a reduced deck, the bias with one op-amp in unity gain, a supply sweep in
5 mV steps at ss_cold shows the off state ending at 0.530 V, with st at 0.23 V and vn at 0.22 V,
and the solution jumps to the running state (vn 0.39 V, st 0 V). Source stepping stops exactly
there, and its last iterate has vdd at 0.530 V with the bias nodes unconverged. Gmin stepping
meets the same jump. With tt devices at 37 C the sweep is continuous, and source stepping finds
the running state. Temperature decides, not the passives or the process. The reduced deck fails
with tt devices at 0 C and passes with ss devices and wcs passives at 37 C.

The transient fallback then runs 10 us at full supply, starting from the last failed iterate.
That is shorter than the bias's start-up at ss_cold (25.6 us in the startup bench), so it ended
with about 1.5 uA in the op-amp bias and the capacitors on vbr and vmm still settling. At the
crossing ss_cold_fastpass the fallback ended close enough to pass the check (vmm 1.127 V, a_out
1.173 V), so the 75.1 deg recorded there came from a state that is not the circuit's.

A chip does not rest in the off state. The fold lies near 0.5 V of supply. Supply sweeps of the
bias at ss_cold, up from zero and down from 2.8 V, agree at every supply above 0.55 V, and the
startup bench brings the bias up at ss_cold in 25.6 us to 4.06 uA with vmm at 1.12 V and vbr at
0.233 V (16 to 25 us at the crossings). The circuit is unchanged.

Only the bench lacked the chip's way into its operating point, which is the power-up.
scripts/powered.py (first written as scripts/loop.py) now runs the bench's circuit
(benches/stage.inc) from zero with 20 us supply ramps for 300 us (benches/stage_powerup.sp),
writes the end state with wrnodev, and gives it to
the measurement deck as nodesets. The power-up runs in phase 2 and leaves the nodes behind the
1 GH paths where the ramp put them (the sample-and-hold's inputs about 50 mV above vmm). The
Newton solve moves them to where the DC paths hold them, and it converges at once in both
phases, with no stepping and no fallback, at every locked corner and crossing. The check stays,
and it now also asks for vout at vmm in both phases and a_out at vmm in phase 1.

These did not help, besides the attempts listed before (nodesets on vmm, vbr and the bias nodes,
the DAC at code 0, 1 GOhm in place of the inductors, rshunt of 1e11 and 1e10, more iterations
and source steps):

- Nodesets on the bias and the op-amps alone, nodesets from the tt solution, and nodesets
  written as fractions of vdd. Newton needs the DAC's stacked cells near their state as well.
- itl1 and itl2 of 1000, and fixed source steps (280 and 1000).
- A DC sweep of the whole bench's supply. It falls back at many points and took over 7 minutes.
- The transient fallback with a supply ramp (optran) as the operating point. The bias starts,
  but the nodes behind the 1 GH paths stay where the ramp left them, the amplifier's inputs at
  0.27 V in phase 1.

Figures from `signoff sim` at commit b20a0c0 on the schematic netlists (the locked corners with
signoff/alpine_gauge.toml, the crossings with sweeps/crossings.toml). The reset loop is the
worst everywhere.

| corner | reset | hold | amplify | sample | reset crossover |
|---|---|---|---|---|---|
| tt | 79.56 deg | 107.5 deg | 91.22 deg | 108.0 deg | 231 kHz |
| ss_cold | 79.67 deg | 108.3 deg | 91.16 deg | 108.7 deg | 195 kHz |
| ff_hot | 79.55 deg | 106.7 deg | 91.29 deg | 107.5 deg | 280 kHz |
| ss_cold_fastpass | 80.24 deg | 107.7 deg | 91.36 deg | 108.4 deg | 294 kHz |
| ff_cold_slowpass | 79.88 deg | 108.6 deg | 91.16 deg | 109.3 deg | 196 kHz |
| ff_hot_low | 79.55 deg | 106.5 deg | 91.31 deg | 107.1 deg | 279 kHz |
| ss_cold_shift | 79.79 deg | 108.5 deg | 91.15 deg | 109.0 deg | 196 kHz |
