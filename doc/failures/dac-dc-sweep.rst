DAC transfer: a DC sweep of the code does not converge
======================================================

The first dac bench swept one source from 0 to 255 in `.dc` and decoded it into d0..d7 with
B-sources. With an ideal 0.5 uA source in place of the bias, Newton failed at almost every code
and ngspice fell back to gmin stepping, about 2 s a code and 8 minutes for the sweep at tt. With
the real bias it stopped altogether (code 8 in binary order, code 97 in Gray order). The fallback
steps scale every independent source, the swept code included, so the bits and the level
shifters change during source stepping, and the beta multiplier ends in its zero-current state.
The failing node printed by ngspice was a bias node, but the cause is the DAC: with cells of
100 um length carrying 4 to 34 nA, the LSB stacks and the switch sources are nodes where a
nanoampere sets a subthreshold voltage, and Newton without voltage limiting in the OSDI model
oscillates there. `.option rshunt=1e13` cut the fallbacks to a few codes but did not remove them.

benches/dac.sp therefore measures the transfer in a transient. The supplies ramp from zero in
10 us, the code stays at 0 until 300 us, and each code is held for 20 us and read 18 us after its
edge. The bit drivers are PWL sources with 10 ns edges through 1 kOhm. The same staircase with
5, 10 and 40 us a code gave transfers within 0.026 and 0.016 LSB of each other at tt, and the
three corners run in about 80 s together.

The bit drivers were first PULSE sources with periods of 2^(k+1) codes. At ss_cold and ff_hot
the run then stopped with "timestep too small" at the second rising edge of d0 (3 T - 5 ns with
T = 19 us, code 197 with T = 20 us), always at the same instant whatever the other settings.
The explicit PWL points removed it.

With the supplies ramping from zero, 3 of 30 mismatch samples (ramp of 50 us) and 1 of 30
(ramp of 10 us) still stopped with "timestep too small" between 4 and 16 us, while vdd was
below 1 V and the level shifters were undecided. ngspice names the first node of the netlist
then, because the solution has gone to NaN. A maximum step of 0.2 us or breakpoints every 100 ns
during the ramp let all of them finish, with the same full-scale current (1093.09 nA in one
sample either way). `gmin=1e-10` or `rshunt=1e10` also let them finish, but moved the full scale
by 2.3%, so they are not used. The deck keeps a dummy PWL source with a breakpoint every 100 ns
for the first 70 us.
