Channel: ngspice stops at the first clock edge of a search
==========================================================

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

The stop needs null_search to wake at that edge and to drive the analog side, and otherwise it
comes and goes with details of the time grid. ngspice's d_cosim model, which runs null_search in
Icarus, is written for co-simulation with no support for abandoning a time step (its source says
so), while ngspice rejects and repeats steps freely across a fast edge. We did not trace ngspice's
internals further, but the evidence points there and not at the circuit or the logic, so the fix
belongs in the bench.

The channel bench now repeats a run that ngspice stops with "timestep too small" once, with the
same deck and a maximum time step of 0.7 us, and prints retries_N = 1 for that gauge. Any other
failure, or a second stop, still fails the bench. The stopped deck at -61.8 Ohm, tt, completes
with a 0.7 us maximum step in 7 minutes and ends on code 50 against a target of 51 (null at
50.65), one code below as most gauges of the spread end.
