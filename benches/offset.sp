offset: input-referred output of a balanced bridge, DAC at code 128

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

.include harness.inc

xbridge bp bn 0 bridge dr=0

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

.tran 1u 750u uic
.save v(vout) v(vmm)

* referred to the input through the nominal gain of 70; a 3% gain error moves this figure by 3% of itself
.meas tran vout_held avg par('v(vout)-v(vmm)') from=700u to=740u
.meas tran vos_uv param='vout_held/70*1e6'
.end
