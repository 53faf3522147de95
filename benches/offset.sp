offset: input-referred output of a balanced bridge, DAC at code 128

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

* power-up from zero, so the run starts as a chip does and needs no operating point
vdd vdd 0 pwl(0 0 20u {vdd})
vddd vddd 0 pwl(0 0 20u {vddd})
vclk clk_src 0 pulse(0 {vddd} 250u 10n 10n {250u-10n} 500u)
rclk clk_src clk 1k
vstrobe strobe 0 pulse(0 {vddd} 200u 10n 10n 10u 500u)

* code 128
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
vd7 d7_src 0 {vddd}
rd7 d7_src d7 1k

xbridge bp bn 0 bridge dr=0

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

.tran 1u 750u uic
.save v(vout) v(vmm)

* referred to the input through the nominal gain of 70; a 3% gain error moves this figure by 3% of itself
.meas tran vout_held avg par('v(vout)-v(vmm)') from=700u to=740u
.meas tran vos_uv param='vout_held/70*1e6'
.end
