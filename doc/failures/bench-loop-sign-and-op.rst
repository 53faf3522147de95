Loop bench: a sign in the current injection, and no operating point at ss_cold
==============================================================================

The loop bench took Ti, the current ratio of Middlebrook's method, with the wrong sign. The
formula had been checked on a known loop (an amplifier of -100 with 1 kOhm out, a 10 kOhm
divider of 1/10, T = 9.09), but the bench's lines did not copy it exactly. With the sign wrong
the same check reads 11.4. In the bench the reset loop read 85.3 deg at tt where it has 79.6 deg.
Ti is now i(vz)/(1 - i(vz)), which gives 9.09 on the known loop.

The corrected bench also showed that the operating point at ss_cold (0 C, 2.8 V) is not the
circuit's. Newton, gmin stepping and source stepping all fail, and ngspice's transient fallback
ends with vmm at 0.98 V instead of 1.12 V and vbr at 0.51 V, while the 1 GH DC paths still ring.
The loops then cross over at a few hundred hertz, and the margin read there means nothing. These
were tried without success: nodesets on vmm, vbr and the bias nodes, the DAC at code 0, 1 GOhm
resistors in place of the inductors, rshunt of 1e11 and 1e10, and more iterations and source
steps. The noise bench, at 70 C, converges at every corner.

The bench now checks vmm against 0.4 vdd and a_out against vmm after each operating point and
prints no phase margin when either is off, so the stability row stays unmeasured at ss_cold
instead of reporting a broken circuit. The row is listed as pending until the operating point
converges there.
