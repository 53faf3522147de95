supply: current of the whole channel over two whole sample periods

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

.include harness.inc

* the bridge excitation comes from its own source, so it stays out of the figure
xbridge bp bn 0 bridge dr=0

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

.tran 1u 1.25m uic
.save v(vout) i(vdd) i(vddd)

.meas tran i_vdd avg i(vdd) from=250u to=1250u
.meas tran i_vddd avg i(vddd) from=250u to=1250u
.meas tran idd_ua param='-(i_vdd + i_vddd)*1e6'
.end
