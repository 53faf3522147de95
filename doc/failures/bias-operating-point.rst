Bias: the operating point needs source stepping
===============================================

The cascoded beta multiplier does not converge by Newton from zero, and dynamic and true gmin
stepping fail too, at every corner. Source stepping finds the running state (4.98 uA into
ib_amp at tt). Without the start-up devices the same operating point is the zero-current state,
and so is the end of a 1 ms supply ramp at tt, ss_cold and ff_hot (ib_amp below 1 nA).

With the DAC on ib_dac at a code other than 0, source stepping fails as well (ss_cold and the
crossing with fast transistors at 0 C and 2.8 V). ngspice then takes a transient operating point,
which ends before the 54 pF of cell gates on the DAC's ib node have settled: the DAC starts the
transient with its reference at 2.6 V instead of 1.9 V. `.option rshunt=1e13` (0.3 pA a node at
3 V) lets source stepping finish in these cases.

Our benches do not solve the bias at full supply. They ramp vdd and vddd from zero, so the first
point is trivial and the start-up circuit does its job in the transient, as it would on the chip.
A deck that needs the bias or the DAC from an operating point at full supply should add
`.option rshunt=1e13` and check that ib_dac's node sits near 1.9 V at tt.
