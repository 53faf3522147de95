Loop and noise benches: 1 TOhm DC paths let leakage set the operating point
===========================================================================

In phase 1 the amplifier's inputs float, so the small-signal benches give them a DC path. With
1 TOhm resistors the picoamperes of switch leakage moved the operating point by volts. The
phase-1 gain at 100 Hz read 65 instead of 70 and the phase-1 crossover 4.8 kHz instead of 7.9.
1 GOhm would disturb the loop near 100 Hz.

The DC paths are now 1 GH inductors, which short the node at DC, where leakage can't move it,
and are open above a few hertz. With them the phase-1 gain reads 70.0 at tt.
