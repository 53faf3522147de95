Loop bench: the phase-1 loops were measured in phase 2
======================================================

The first loop bench moved its phase sources from phase 2 to phase 1 with `alter vp1a dc={vdd}`
inside the control section. ngspice does not expand a parameter there, and it dropped the
change without an error, so all four loops were measured with the switches in phase 2. The
amplifier's phase-1 loop then showed a crossover of 19 kHz instead of the 5 to 8 kHz that
beta x GBW gives.

The phase sources now take their levels from a parameter, phase1, which the control section sets
with `alterparam phase1=1` and `reset`. The noise bench changes phase the same way. The phase-1
crossover reads 7.9 kHz at tt, which agrees with the op-amp bench.
