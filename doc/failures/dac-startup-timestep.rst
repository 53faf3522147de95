Start-up bench: the DAC load stops the supply ramps
===================================================

The startup bench first loaded ib_dac with the DAC itself (code 0, bridge on its outputs). The
1 us ramp stopped at about 48 us with "timestep too small" at tt, and the 1 ms ramp at about
540 us (vdd near 1.5 V) at ss_cold. A smaller maximum step (0.5 us, then 0.1 us) moved the
stop but did not remove it at ss_cold, and neither did trtol, chgtol, maxord, method=trap or
rshunt. The node named in the message was always the first node of the netlist, which is what
ngspice prints when the whole solution has gone to NaN.

Cutting the DAC down in copies of the deck located it. Without the LSB stacks (bits 0 to 2 as
single cells), or with the reference alone, the ramps pass. Any one stack, of 2, 4 or 8 cells,
brings the stop back. With each stacked cell in its own well (bulk to source) the ramps pass,
but the stacks then no longer divide by 2, 4 and 8: the DNL at code 7 went to 1.65 LSB at
ss_cold. The common well stays, because the stack behaves as one long device only when every
cell shares its bulk.

The startup bench feeds ib_dac into a diode-connected sg13_hv_pmos (1/8 um) in place of the
DAC, as the specification allows, and the DAC's own power-up is covered by the 10 us ramp at the
start of benches/dac.sp, which passes at every corner. A whole-channel deck that ramps the supply
with the DAC in it may meet the same stop.
