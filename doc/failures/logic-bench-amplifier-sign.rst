Logic bench: the twin read the amplifier's level after the amplifier's sign changed
===================================================================================

The logic bench finds each null's target from a noiseless twin of the model held in phase 1,
whose amplifier output follows the code at once, and it decides whether a null lies beyond a
rail from the sign of that level at codes 0 and 255. With double sampling the amplifier inverts
(AMP_SIGN = -1) and the sample-and-hold inverts again (SH_SIGN = -1), so the held output keeps
its sign while the amplifier's level turned over. The model took both signs, the model bench
passed at every corner (its target search looks only at where the level changes sign), but the
logic bench was not run after the change. In the CI run of commit 1e8e652 it failed 7 of its
cases at tt: the rail cases read every null as lying beyond the other rail, and the sweep over
every code counted 2,040 misses. The planted fault of the logic (null_search_sum_narrow) could
then catch nothing, since row logic_bench failed without it.

Fix: the bench passes the two signs to both model instances and turns the twin's level to the
held output's sign, SH_SIGN x (a_out - vmm), the sign that the ADC decides on. `signoff sim
signoff/alpine_gauge.toml logic` then gave 0 failed cases and a worst error of 2 codes (of 1000
noisy nulls 613, 376 and 11 ended 0, 1 and 2 codes off), and a copy of the project with the
planted fault failed 7 cases with a worst error of 129 codes.
