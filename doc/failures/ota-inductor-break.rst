Op-amp testbench: inductor loop break rings with C1
===================================================

The first ota testbench closed each loop at DC with a 1 MH inductor from the feedback node to
the inverting input and injected the test signal through 1 F. In the phase-1 loop the inductor
and C1 (105 pF) resonate near 15 Hz, so the unwrapped phase came out 360 degrees off and the
phase margin read 450 degrees. The same inductor loaded the op-amp output at 0.1 Hz
(630 kOhm against an output resistance of the same order), so A0 read 92.3 dB instead of 93.0 dB.

We replaced every inductor by a 1 GOhm resistor. It still closes the loop at DC, it is open next
to C1 at every frequency of interest, and the error it leaves at the inputs is a few nV.
The ota testbench at tt (`signoff sim signoff/alpine_gauge.toml ota --corner tt`) now gives a
phase-1 margin of 89.6 degrees and an A0 of 93.3 dB from the schematic.
