Time step of the gain bench
===========================

The gain bench holds two samples of the channel with the DAC at code 128 and steps the gauge
between them. The gain is the difference of the two held outputs over the difference of the two
bridge voltages, each averaged over a window late in its phase. With a 400-microstrain step
(4.2 Ohm, 105 uV at the bridge) the held step is only 7.3 mV, and the figure moved with the time
step, from 69.87 at 1 us to 70.02 at 0.1 us at tt.

What moves
----------

We ran the gain bench's deck, as signoff sim writes it for each corner from the schematic
netlists of commit 357c4cb, in ngspice with only the .tran line changed. The options stayed at
method=gear reltol=1e-4 unless the table says otherwise. Two runs went at a time on a shared
machine, so the run times are wall times and compare only roughly.

| corner | step | .tran step | max step | gain | run time |
|---|---|---|---|---|---|
| tt | 4.2 Ohm | 1 us | 1 us | 69.873 | 79 s |
| tt | 4.2 Ohm | 0.5 us | 0.5 us | 69.579 | 92 s |
| tt | 4.2 Ohm | 0.2 us | 0.2 us | 69.445 | 122 s |
| tt | 4.2 Ohm | 0.1 us | 0.1 us | 70.020 | 171 s |
| tt | 4.2 Ohm | 0.05 us | 0.05 us | 69.797 | 302 s |
| tt | 4.2 Ohm | 0.02 us | 0.02 us | 69.863 | 725 s |
| tt | 4.2 Ohm | 0.1 us | 1 us | 69.869 | 77 s |
| tt | 4.2 Ohm | 1 us | 0.2 us | 69.447 | 121 s |
| tt | 4.2 Ohm | 1 us | 0.1 us | 70.020 | 173 s |
| tt | 4.2 Ohm | 1 us | 0.05 us | 69.796 | 262 s |
| tt | 4.2 Ohm, reltol=1e-5 | 0.2 us | 0.2 us | 69.464 | 180 s |
| ss_cold | 4.2 Ohm | 1 us | 1 us | 69.607 | 91 s |
| ss_cold | 4.2 Ohm | 0.5 us | 0.5 us | 69.818 | 125 s |
| ss_cold | 4.2 Ohm | 0.2 us | 0.2 us | 69.630 | 206 s |
| ss_cold | 4.2 Ohm | 0.1 us | 0.1 us | 69.813 | 180 s |
| ff_hot | 4.2 Ohm | 1 us | 1 us | 69.870 | 78 s |
| ff_hot | 4.2 Ohm | 0.1 us | 0.1 us | 69.866 | 180 s |
| tt | 42 Ohm | 1 us | 1 us | 69.877 | 100 s |
| tt | 42 Ohm | 0.5 us | 0.5 us | 69.855 | 139 s |
| tt | 42 Ohm | 0.2 us | 0.2 us | 69.841 | 143 s |
| tt | 42 Ohm | 0.1 us | 0.1 us | 69.869 | 200 s |
| ss_cold | 42 Ohm | 1 us | 1 us | 69.854 | 103 s |
| ss_cold | 42 Ohm | 0.5 us | 0.5 us | 69.851 | 126 s |
| ss_cold | 42 Ohm | 0.2 us | 0.2 us | 69.858 | 151 s |
| ss_cold | 42 Ohm | 0.1 us | 0.1 us | 69.860 | 217 s |
| ff_hot | 42 Ohm | 1 us | 1 us | 69.891 | 100 s |
| ff_hot | 42 Ohm | 0.1 us | 0.1 us | 69.874 | 195 s |

With the 4.2 Ohm step the gain does not converge as the step shrinks. Down to 0.05 us it
wanders over 0.8% at tt (69.45 to 70.02) and 0.3% at ss_cold, with no trend, and only at
0.02 us, nine times the run time of 1 us, does it come near the figure of the 42 Ohm step
below. ff_hot happens to move least. The .tran step matters only through the maximum step,
which ngspice takes from it when none is given: a 0.1 us .tran step with a 1 us maximum gives
the 1 us figure, and the other way round gives the 0.1 us figure. A tighter reltol does not
help. An abstol of 1e-15 was tried too, and its 1 us run was stopped unfinished after
23 minutes.

The measurement windows are not the cause. vout is flat to 0.1 uV in both windows, and a
trapezoid average over exactly the windows, from the written waveforms, agrees with .meas to
four digits although .meas ends each window at the first time point past it. The bridge
voltages agree between runs to 1 nV. What moves is each held sample. It differs between runs by
up to about 30 uV at vout, and the difference is born in the first 5 us of phase 2, while the
sample-and-hold settles after its switches open. The time points at that edge are fine in every
run (under 1 ns), but they fall differently with each maximum step, and the numerical error of
the held charge follows them. At the op-amp input that is under 0.5 uV, far below the offset
row, but on a 7.3 mV step it is 0.4% of gain.

Fix
---

The gain bench steps the gauge by 42 Ohm (4000 microstrain, 1.05 mV at the bridge, 73 mV held).
The numerical error of the held samples is the same size, so the gain is now read to about
0.05%. With this step the figure agrees within 0.04 from 1 us down to 0.1 us at every corner,
and 1 us is kept as the maximum step, written out in the .tran line. The held output stays well
inside the channel's range of about 115 mV each way.

| corner | gain, signoff sim of the 42 Ohm bench | run time |
|---|---|---|
| tt | 69.877 | 60 s |
| ss_cold | 69.854 | 63 s |
| ff_hot | 69.891 | 66 s |

These three runs are signoff sim of the bench of commit 23580d6, on the schematic. The offset bench reads
one held sample and divides by 70, so the same error is about 0.2 uV of its 300 uV limit and is
left as it is. The channel bench nulls on the sign of vout, about 1.5 mV a code, and its held
step is printed but judged by no row.
