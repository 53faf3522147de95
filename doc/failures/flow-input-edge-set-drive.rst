Flow constraints: set_drive replaced the inputs' 10 ns edges
============================================================

The first SDC of null_search gave every input both a drive of 1 kOhm (set_drive 1) and an edge
of 10 ns (set_input_transition 10), as the channel bench feeds them. The flow ran clean, but the
timing report showed a slew of 15.6 ps at the clk port and 0.35 ns of clock latency at the slow
corner. OpenSTA took the input's slew from the drive resistance and dropped the given edge, so the
slew was the 1 kOhm against the port's 15.6 fF, and every input was timed with an edge about 640
times faster than the bench's.

The SDC now gives the 10 ns edge alone, which the 1 kOhm barely changes. The clock latency at the
slow corner rose to 2.2 ns and the setup slack of the outputs fell by the same amount, still 997 ns.
The edge lies beyond the Liberty's 2.51 ns slew limit, so the first cell behind each input is
timed by extrapolation (see the design note "Closing null_search in the stock OpenROAD flow").
