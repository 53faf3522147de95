Closing null_search in the stock OpenROAD flow
==============================================

null_search is taken from its SystemVerilog to a routed layout by OpenROAD-flow-scripts with the
ihp-sg13g2 platform, unchanged, from the settings in flow/config.mk. Yosys reads the RTL through
its slang frontend. The logic comes out as 452 cells (41 registers) in 6213 um2 on a die of 160
by 160 um. The core is 120 um on a side, because the platform's power ring wants 100 um or more.
``scripts/flow.py`` runs the flow on 2 cores, times the final database at the slow and the fast
corner, and prints three figures, which the rows flow_setup, flow_hold and flow_drc judge. Run
it with ``make flow`` (work in build/flow) or as the bench flow of signoff::

    signoff sim signoff/alpine_gauge.toml flow --corner tt

The bench has no SPICE corner, because the flow times the standard cells at their own corners.
Its rows are judged at tt, where the bench runs once.

Constraints
-----------

The clock clk is the 2 kHz sample clock, with a period of 500 us. It rises at the start of
phase 1 and falls 250 us later. The SDC (flow/null_search.sdc) is in ns and sets these delays
against the rising edge of clk at the port.

.. list-table::
   :header-rows: 1

   * - port
     - constraint
     - why
   * - cmp
     - input delay 450 us, min and max
     - The ADC latches it 200 us into phase 2, so it changes 50 us before the next rising edge.
   * - start
     - input delay 0 (min) to 1 us (max)
     - It comes from a register of the chip's controller on the same edge. It gets the 1 us that
       our own outputs get, and no delay at all for hold.
   * - rst_n
     - false path
     - It only clears the two stages of the reset synchroniser, which release on clk. Its input
       delay of 0 only keeps check_setup from listing it as unclocked.
   * - code, busy, done, range_err
     - output delay 499 us (max) and 0 (min), load 10 fF
     - The amplifier settles during phase 1, so the code must reach the DAC's level shifters
       within 1 us of the rising edge. A later arrival fails setup.
   * - every input
     - edges of 10 ns
     - as the channel bench gives them, through 1 kOhm

The setup slack of the outputs is therefore about 1 us less the clock latency and the register's
delay, and it is the worst setup figure by far. The other paths have about 50 us (cmp) or a whole
period.

Corners, derate and parasitics
------------------------------

The flow repairs both corners at once (CORNERS = slow fast) with the platform's Liberty:
sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, which are the slow (1.08 V) and
fast (1.32 V) ends of vddd at 1.2 V. These copies are the platform's revision 0.1.3. The kit's own
Liberty is revision 0.1.4, whose footprint names and some table values differ. We time with the
flow's copies, so the figures judge the same views that the flow repaired against.

The SDC also sets the derate of 5%, early 0.95 and late 1.05 on cell and net delays, so the flow's
repair and the figures see the same numbers. Hold is repaired with 0.1 ns to spare
(HOLD_SLACK_MARGIN).

For the figures, flow/sta.tcl runs in one openroad session for each corner. It reads that corner's
Liberty, the final database 6_final.odb, the SDC from the repository (not the flow's rewritten
copy), propagated clocks and the SPEF that the flow's final step extracts from the routing with
OpenRCX and the platform's rules (rcx_patterns.rules). Those rules have one RC corner, so the same
parasitics serve both corners. report_parasitic_annotation finds 7 drivers without parasitics in
the CI run of commit 2d8ec5c, which the script reports in its log and does not judge. The setup figure is the worst of setup
and recovery slack over both corners, and the hold figure the worst of hold and removal slack.
Route violations are the count in the detailed router's metrics (5_2_route.json), which must
agree with the violations listed in its DRC report (5_route_drc.rpt). A report that is missing,
unreadable or without a constrained path makes the script exit with 1.

The remaining settings follow the platform's known traps on this machine.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - CTS_CLUSTER_SIZE
     - 8
     - Liberty's fanout limit of 8 binds the clock tree too.
   * - CTS_BUF_DISTANCE
     - 100 um
     - The root needs buffers along the way for the same limit.
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - The platform's tracks miss the cells' grid and slow the router down.
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - as the tracks above
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells break the kit's rule M1.b.
   * - OR_SEED
     - 1
     - the detailed router's seed, the flow's only one

Figures
-------

From the CI run of commit 2d8ec5c, on the routed layout with extracted parasitics. The flow took
161 s on 2 cores there, beside the other benches (77 s alone at commit 615fa56).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - row, limit
   * - setup slack
     - 996.882 ns
     - 998.318 ns
     - flow_setup, 0 ns or more
   * - hold slack
     - 0.301 ns
     - 0.127 ns
     - flow_hold, 0 ns or more
   * - route violations
     - 0
     -
     - flow_drc, 0

The worst setup path runs from the register of code[7] to its port at the slow corner, within the
1 us that the code has to reach the DAC. The worst hold path is the synchroniser's first stage
into its second at the fast corner. The release of the synchroniser reaches every other register
with almost a whole period of recovery slack. The flow put delay cells behind the start input,
because its minimum delay of 0 meets a clock latency of about 1.3 ns at the fast corner.

What is not covered
-------------------

The 10 ns edges at the four inputs exceed the Liberty's slew limit of 2.51 ns at the first cell
behind each (the clock root buffer, the input buffers of cmp and rst_n and the first delay cell
of start). Those cells
are timed by extrapolation, and report_check_types lists the four pins as slew violations. No
row judges slew, and whether the chip's own drivers are faster than the bench's edge is for the
top level to settle.

Only the three figures above are judged. The flow's KLayout DRC and LVS of the GDS, an equivalence
check of the netlist and a simulation of the routed netlist were not run. The flow's ``make lvs``
fails as installed on this machine and is not used.
