settle: held output step of 175 mV into the ADC load, and the length of R against the amplifier's settling

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

.include harness.inc

* 100 Ohm of gauge error gives 2.5 mV at the bridge and 175 mV held
xbridge bp bn 0 bridge dr=100

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

* Steps of up to 0.5 us: scripts/settle_time.py interpolates each crossing between points. At tt
* and 0 or 70 C this gave t_settle within 0.01 us and tau within 0.04 us of 0.1 us steps read
* point by point, in a third of the time.
.tran 0.5u 760u uic
.save v(vout) v(vmm) v(clk) v(xchannel.xgain.a_out) v(xchannel.ra) v(xchannel.ps)

.control
run
set wr_singlescale
wrdata settle.txt v(vout)-v(vmm) v(clk) v(xchannel.xgain.a_out)-v(vmm) v(xchannel.ra) v(xchannel.ps)
.endc
.end
