Co-simulation: a reset held from time zero never reaches the logic
==================================================================

The first cut of the smoke deck held rst_n low from time zero and released it at 100 us. In
Icarus under d_cosim the registers of null_search were never reset, and a $display on the
falling edge of rst_n never printed. The shim puts 0 on every input as the simulation starts,
apparently before the processes of the model wait on their edges, so that edge is lost. Every
register stayed unknown until the first rising clk edge that sampled start. The search itself
still ran, because start_seen takes a defined value on the first clock edge, so the final code
looked right and the fault was easy to miss.

The outputs hid it as well. The shim starts each output at 0 and only reports a change, so an
output that stays X is driven as 0 in the analog deck. The code pins read 0 between reset and
start while the model held X.

A deck must now give rst_n a falling edge after time zero (the smoke deck holds it high for
10 us, low until 100 us, then high). The smoke deck prints idle_code, the code between reset and
start, and `make logic-test` expects 128 there, which only a real reset gives.
