Op-amp testbench: a floating plate failed the operating point at 0 C
====================================================================

At ss_cold the ota bench printed an open-loop gain of -111 dB and a phase-1 loop with no
crossover. The operating point had failed (gmin and source stepping both), and ngspice had
quietly used a transient one, which left the open-loop copies, held by 1 GOhm and 1 F, latched
at vdd. Running the copies one at a time showed that the reset copy of ota alone failed: its sw6
was open with Csh's far plate on it, a node that only junction leakage held.

In reset that plate floats in gain_core too, and it only adds a few fF of switch capacitance to
the output. The bench now takes the far side of the open sw6 to cm. It also checks after the
operating point that every output lies within 50 mV of where its feedback puts it, and stops
with an error otherwise, so a transient fallback can no longer print figures.
