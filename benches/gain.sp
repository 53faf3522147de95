gain: held output step over bridge step, DAC at code 128

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

* power-up from zero, so the run starts as a chip does and needs no operating point
vdd vdd 0 pwl(0 0 20u {vdd})
vddd vddd 0 pwl(0 0 20u {vddd})

* clock through 1 kOhm, phase 1 while high; the ADC decides 200 us into each phase 2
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

* 400 microstrain (4.2 Ohm) between the first and second sample
vstep step 0 pwl(0 0 600u 0 610u 1)
xbridge bp bn 0 step bridge_step dr=0 dstep=4.2

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

.tran 1u 1.25m uic
.save v(vout) v(vmm) v(bp) v(bn) v(clk)

* bridge at the end of each amplify phase, output late in the hold that follows
.meas tran vin_a avg par('v(bp)-v(bn)') from=440u to=490u
.meas tran vin_b avg par('v(bp)-v(bn)') from=940u to=990u
.meas tran vout_a avg par('v(vout)-v(vmm)') from=700u to=740u
.meas tran vout_b avg par('v(vout)-v(vmm)') from=1200u to=1240u
.meas tran step_mv param='(vout_b - vout_a)*1e3'
.meas tran gain param='(vout_b - vout_a)/(vin_b - vin_a)'
.end
