Co-simulation: the image path is lowered, and ngspice still exits 0
===================================================================

ngspice lowers the case of the strings in sim_args of d_cosim. A deck that pointed at
Null_Search.vvp made the shim look for null_search.vvp, and libvvp printed "Unable to open input
file". ngspice then carried on. The transient ran with the logic missing, the measures of busy
and done failed, the code read 0 and the exit status was 0.

The subcircuit in benches/null_search_cosim.inc names the image as null_search.vvp with no
folder. Every run folder holds a link of that name to build/rtl/null_search.vvp, and ngspice is
started in that folder, so the absolute path of a clone never enters the deck. Because the exit
status says nothing, `make logic-test` judges the smoke deck by its printout, line by line
against tests/cases/null_search_smoke.expected.

A smaller trap met in the same deck is that `>` inside a `let` of a .control section is taken as
output redirection ("ambiguous output redirect"). The deck compares with `gt`.
