Noise bench: the operating point at ss and 70 C
===============================================

The noise row is taken at 70 C at each locked corner, so ss_cold runs with ss devices and wcs
passives at 70 C. In the CI run of commit dc08e56 (gain_core extracted, the other blocks
schematic) the noise bench gave no figure there ("Transient op failed, timestep too small"), the
rows noise and noise_stretch were not measured, and the sign-off failed. The same bench run alone
on that commit (`signoff sim ... noise --corner ss_cold --at temp=70`) showed how: phase 2
converged by source stepping, and in phase 1 Newton, gmin stepping and source stepping failed,
and ngspice's transient fallback stopped with every bias node at nan.

The same bench on the schematic core (`signoff sim ... noise --corner ss_cold --at temp=70
--schematic`) converged, but not to the circuit's state: it printed 2206.9 uV, with 2206.4 uV
from the charge on the amplifier's inputs in phase 2 and 43 uV from the hold, where the other
corners give 17 to 18 uV and under 1 uV. A copy of that deck that prints the operating point of
each phase found phase 2 after a transient fallback with vmm at 0.891 V instead of 1.120 V, vbr
at 0.475 V instead of 0.233 V and the sample-and-hold's output at 0.343 V, while phase 1 reached
the running state. Which phase misses changes with the parasitics and with what ran before, so
the bench read a figure from a state that depends on ngspice's stepping, not on the circuit.

This is the failure that the loop bench met at 0 C (design note "Loop bench: a sign in the
current injection, and the operating point at 0 C"): ngspice has no path from zero to the
running bias, and the chip has one, its power-up. The noise bench's deck printed figures from
any state it landed in, with no check.

The noise bench now runs as the loop bench does. Both include the same circuit
(benches/stage.inc), scripts/powered.py ramps it up from zero for 300 us
(benches/stage_powerup.sp) and hands its end state to the measurement deck as nodesets, and the
noise deck checks the operating point of both phases as the loop deck does (vmm at 0.4 vdd within
20 mV, a_out and vout at vmm within 50 mV) and prints no vn_uv when one is off. The power-up
brings the bias up at ss and 70 C, and the Newton solve from its end state converges at once in
both phases, with no stepping. The circuit is unchanged.

Where ngspice's stepping lands depends on what ran before it. With the checking op in front of
each phase's noise analyses and the nodesets left empty, the new deck reached the running state
at ss_cold and 70 C on both the extracted and the schematic core (one trial each, 16.93 uV), while
the old deck and the copy with a bare op did not. The nodesets stay, so that the operating point
does not hang on that path; the checks (now benches/stage_op.inc, shared with the loop bench)
are what would catch a wrong landing.

Figures from `signoff sim signoff/alpine_gauge.toml noise --corner C --at temp=70` on the working
tree after this change (gain_core extracted, the other blocks schematic):

| corner at 70 C | reset | sample | hold | vn_uv | gain_ac |
|---|---|---|---|---|---|
| tt | 16.82 uV | 4.36 uV | 0.98 uV | 17.41 uV | 69.896 |
| ss_cold | 16.36 uV | 4.25 uV | 0.98 uV | 16.93 uV | 69.894 |
| ff_hot | 17.37 uV | 4.49 uV | 0.98 uV | 17.96 uV | 69.897 |
