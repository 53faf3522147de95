gain: held output step over bridge step, DAC at code 128

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

.include harness.inc

* 42 Ohm (4000 microstrain, 1.05 mV) between the first and second sample. Each held sample carries
* up to about 30 uV of numerical error that moves with the time points at the clock edges, so a
* 400-microstrain step (7.3 mV held) reads the gain only to about 0.4%.
vstep step 0 pwl(0 0 600u 0 610u 1)
xbridge bp bn 0 step bridge_step dr=0 dstep=42

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

.tran 1u 1.25m 0 1u uic
.save v(vout) v(vmm) v(bp) v(bn) v(clk) v(xchannel.xgain.a_out)

* bridge at the end of each amplify phase, output late in the hold that follows
.meas tran vin_a avg par('v(bp)-v(bn)') from=440u to=490u
.meas tran vin_b avg par('v(bp)-v(bn)') from=940u to=990u
.meas tran vout_a avg par('v(vout)-v(vmm)') from=700u to=740u
.meas tran vout_b avg par('v(vout)-v(vmm)') from=1200u to=1240u
.meas tran step_mv param='(vout_b - vout_a)*1e3'
.meas tran gain param='(vout_b - vout_a)/(vin_b - vin_a)'

* The amplifier's output late in S, against its level at the start of the same phase 1, for the
* sign of its step; the sample-and-hold's sign is the channel's over the amplifier's.
.meas tran amp_s_a avg par('v(xchannel.xgain.a_out)-v(vmm)') from=440u to=490u
.meas tran amp_s_b avg par('v(xchannel.xgain.a_out)-v(vmm)') from=940u to=990u
.meas tran amp_sign param='sgn(amp_s_a - amp_s_b)*sgn(vin_a - vin_b)'
.meas tran channel_sign param='sgn(gain)'

* systematic input offset of the first held sample, which holds the DAC's code 128 in vin_a
.meas tran vos_sys_uv param='(vout_a/70 - vin_a)*1e6'
.end
