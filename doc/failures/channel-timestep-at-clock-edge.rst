Channel runs: ngspice stops at the first clock edge
===================================================

make spread at commit c1b6efd ran the whole channel at 27 pre-strains. One run, tt at -61.8 Ohm,
stopped with "Timestep too small; time = 0.000250003, timestep = 1.25e-18: cause unrecorded".
That is 3 ns into the rising edge of clk that starts the search, with clk at 0.36 V. The other 26
runs passed the same edge and 13 more. An earlier reading of the first cut met the same stop once
at ff_hot.

Nothing in the circuit is near trouble there. The saved waveforms up to the stop move smoothly,
and no device is named, which ngspice does when a device's own error cuts the step. A copy of the
stopped deck (`channel_1.sp` from the run folder, 250 us of power-up and reset) reproduces the
stop in 24 s, so we varied one thing at a time.

.. list-table::
   :header-rows: 1

   * - change to the stopped deck
     - stops
   * - none
     - yes
   * - logic's clock input tied low, so null_search never wakes
     - no
   * - logic's outputs no longer drive the analog side
     - no
   * - only the flags (busy, done, range_err) drive the analog side
     - no
   * - only the code bits drive the analog side
     - no
   * - hysteresis of 0.2 V on the logic's input bridges
     - yes
   * - d_cosim output delay of 10 ns, 50 ns, 100 ns (1 ns before)
     - yes, no, yes
   * - clock edge of 20 ns in place of 10 ns
     - no
   * - maximum time step of 0.5 us in place of 1 us
     - no

The stop needed null_search to wake at that edge and to drive the analog side, and otherwise it
came and went with details of the time grid. At first this was taken for a weakness of
ngspice's d_cosim model, which runs null_search in Icarus and has no support for abandoning a
time step (its source says so). The offset bench refuted that (below).

The channel bench repeats a run that ngspice stops with "timestep too small", with the same deck
and a maximum time step of 0.7 us, and prints retries_N for that gauge. The stopped deck at
-61.8 Ohm, tt, completes with a 0.7 us maximum step in 7 minutes and ends on code 50 against a
target of 51 (null at 50.65), one code below as most gauges of the spread end.

make spread at commit 29eea28, with the repeat in the bench, ran all 27 pre-strains to the end
(sweeps/spread.txt). ngspice stopped the same run, tt at -61.8 Ohm, once more; its repeat ended
1 code below the target and printed retries_1 = 1. No other run needed a repeat.

The offset bench stops the same way, with no d_cosim
----------------------------------------------------

In the CI run of commit 399d9c9 the offset bench, the whole channel with the DAC held at code 128
and no logic, stopped in mismatch sample 24 at tt with the same message at the same instant,
250.003 us, clk at 0.36 V. Its only event-driven devices are the ADC model's bridges and latch.
The copy of that deck from the run folder stops in 15 s, so again one thing at a time was varied.

.. list-table::
   :header-rows: 1

   * - change to the stopped offset deck
     - result
   * - none
     - stops at 250.003 us, cause unrecorded
   * - ADC model left out (no event-driven device at all)
     - stops at 7.3 us in the power-up, trouble with node d0
   * - ADC model left out, trtol 1 as ngspice sets it for event-driven devices
     - stops at 250.003 us, trouble with node clk
   * - the ADC's comparator reading strobe in place of vout - vmm
     - stops at 250.003 us, trouble with node clk
   * - itl4 of 30 and of 100 in place of 10; gear of order 2; gmin 1e-15
     - stops at 250.003 us
   * - maximum time step of 0.7 us
     - stops at 250.003 us
   * - maximum time step of 0.5 us; trapezoidal integration; vntol 1e-7; chgtol 1e-16
     - runs, vos_uv -7.2 to -8.3 uV
   * - reltol 1e-3 in place of 1e-4
     - stops at 250.554 us
   * - 1 fF or 20 fF from clk to ground; clk edge of 20 ns; clk through 10 Ohm or 10 kOhm
     - runs, vos_uv -6.5 to -9.6 uV

Where ngspice names a node, it is clk, which the bench drives through 1 kOhm into the gates of the
phase generator's input inverter and level shifter, or d0, which drives the gates of the DAC's
input inverter; both are gates of sg13_hv transistors on the 1.2 V logic supply that are just
turning on. More Newton iterations do not help, so the iteration does not converge at that point
at any step, rather than converging slowly. Any small change of the circuit or of the time grid
moves the run past it. The IHP Open PDK's issue "Convergence issues in transient simulation with
switched HBT devices" reports a stop of this kind, timestep too small at the clock transitions of
a switched circuit with a 200 us clock, at a time that depends on the chosen step. d_cosim is not needed for it, and the
cause inside ngspice's solution of the kit's transistor model at that edge was not found. The
circuit is not at fault: a change of 1 fF on a node with about 10 fF of gate capacitance does
not change what the circuit does.

So the fix stays in the benches, and it now serves both benches that run the whole channel
through its first clock edges many times over (channel at several pre-strains, offset at 30
mismatch samples): scripts/channel.py repeats a run that ngspice stops with "timestep too small"
with a maximum time step of 0.7 us and, if that stops too, of 0.5 us, and the bench prints how
many repeats each run took (retries_N in the channel bench, retries in the offset bench, which
was then the command scripts/offset.py around benches/offset.sp and is now scripts/repeat.py). Any other failure, or a third
stop, still fails the bench. In `signoff sim signoff/alpine_gauge.toml offset --corner tt` on the
working tree with this change, sample 24 stopped at 250.003 us on its own grid and with 0.7 us,
and ended with 0.5 us at -7.18 uV (retries = 2); the other 29 samples ran without a repeat. The
offset row reads -11.29 uV (mean plus 3 sigma).

The gain, settling, supply and startup benches also ran through clock edges then, as plain decks
with no repeat, and had not stopped at any locked corner.

The double-sampled channel: the corner of the clock source
----------------------------------------------------------

With phase 1 split into R and S and the new phase generator, the stop came at most rising clk
edges rather than now and then. The gain bench stopped at 250.003 us at tt on its own grid and on
a 0.7 us grid, the channel bench's four runs at tt all stopped within 2.75 ms, and a copy of the
gain deck run up to 300 us with the clock's first edge moved in steps of 0.07 to 0.14 us stopped
in 8 of 12 runs, always 3 ns into the edge. The last accepted points of a stopped run (a raw file
of every node) show nothing moving but the clock input: clk at 0.36 V, the gates and internal nodes
of the input buffer's and the level shifter's transistors, and the Miller steps that these put on
clk_b (5 mV above vddd) and ls_b (7 mV above vdd). Trapezoidal integration passed the gain bench
at all three corners but stopped the channel bench at the end of R and at clk falls at ss_cold
and ff_hot, so it was not taken. A level shifter fed from the pin beside the input buffer, as the
first cut had it, passed 12 of 12 runs to 300 us but still stopped 2 of 6 gain runs at the second
rising edge.

What every stop had in common is the corner of the bench's clock: a 10 ns ramp from an ideal
source through 1 kOhm into about 10 fF of gates, whose slope jumps at the start of the edge. A
clock line of 0.5 pF from the pin to ground (cparasitic, so the ramp's corners are rounded over
about 0.5 ns, as any line on a chip rounds them) ended the stops: 18 of 18 gain runs to 1.25 ms,
with the edge moved between 250.0 and 256.4 us, against 4 of 12 that stopped without it; and
12 of 12 runs of the generator with its second input buffer. The clock line is now part of
benches/harness.inc, benches/phases.sp and the channel deck. The generator keeps its two input
buffers. The repeats stay in the channel and offset benches and now also serve the gain, settle,
supply, references and phases benches, which run through scripts/repeat.py and print retries.
