Nulling logic: single fine decisions and votes of three are too noisy
=====================================================================

At the slow corner one code is about 14 uV at the input against about 12 uV rms of noise, so
the testbench puts 0.87 code rms on the comparator input. With one sample for each fine decision
a wrong answer one or two codes from the null walks the code away and the walk stops there.
We ran tests/null_search_tb.sv with NOISY_NULLS raised to 10 000 (same seed) and MAJORITY in
null_search set to 1, 2 and 3. With single samples 43 nulls ended 3 codes off, and the 200 nulls
of the normal run already gave 4 misses.

A majority of three samples, decided as soon as two agree, brought this to 3 in 10 000. That
passes the 200 nulls of the normal run with its seed, but only by luck, since about 6% of sets
of 200 would hold a miss. A majority of five, decided as soon as three agree, gave no miss in
10 000 and is what null_search uses.

The price is in periods. A quiet search, as on transistors where devices are silent in
transient, takes two votes of three samples each after the 8 coarse periods, 14 periods in all
against 12 with votes of three. The longest search, five votes of five samples, takes 33 periods
against 23, which is 16.5 ms of transient.
