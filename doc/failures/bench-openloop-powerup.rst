Model bench: the open-loop power-up did not settle
==================================================

The model bench takes the op-amps' DC gain from an open-loop deck whose operating point starts from
the end of a power-up transient, as the loop bench does. In its first form the power-up ran the
same circuit as the measurement, with each loop closed at DC by 1 GOhm and driven through 1 fF.
Through 1 GOhm the inverting input followed the output only slowly, and after 300 us both outputs
still sat near 50 mV instead of vmm. From those nodesets Newton failed at tt, gmin stepping failed
too, and source stepping found the running state. At 0 C source stepping stops at the bias's fold
and does not find it (design note "Loop bench: a sign in the current injection, and the operating
point at 0 C"), so the deck would have relied on luck there.

The power-up deck now closes the loops with 1 MOhm, which settles them within microseconds, and the
measurement deck with 1 GOhm. The resistor carries no DC current, so both decks have the same
operating point. At tt, ss_cold and ff_hot the open-loop deck then converged directly from the
nodesets, and its operating-point check (vmm within 20 mV of 0.4 vdd, each output within 50 mV of
vmm) stays in place.
