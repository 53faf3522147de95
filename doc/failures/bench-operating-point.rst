Channel benches: the operating point at full supply failed
==========================================================

The transient benches of the whole channel first started from an operating point at full supply.
It never converged directly (gmin and source stepping failed, the transient fallback finished),
and in one of four mismatch samples of the offset bench the run stopped with 'Too many
iterations without convergence'. A transient start also leaves the bias and the latches in
whatever state the fallback reached.

These benches now ramp vdd and vddd from zero in 20 us and start the transient with `uic`, so
there is no operating point to solve and the bias starts as it does on the chip. The first clock
edge comes 250 us later. The loop and noise benches still need an operating point, and get it
with `.option rshunt=1e13` and nodesets from a power-up (design notes "Loop bench: a sign in the
current injection, and the operating point at 0 C" and "Noise bench: the operating point at ss
and 70 C").
