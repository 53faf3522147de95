references: vbr and vmm after a held sample of 0.3 V, the largest that a nulling search holds

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

.include harness.inc

* 170 Ohm of gauge error gives 4.25 mV at the bridge and about 0.3 V held at code 128
xbridge bp bn 0 bridge dr=170

xchannel vdd 0 vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

.tran 0.1u 1.01m 0 0.1u uic
.save v(vout) v(vmm) v(xchannel.vbr) v(clk)

* settled levels late in the second hold, then the largest excursion in the first 20 us after each
* edge of the third period and the level 1 us into its reset
.meas tran held_v avg par('v(vout)-v(vmm)') from=700u to=740u
.meas tran vbr_rest avg v(xchannel.vbr) from=700u to=740u
.meas tran vmm_rest avg v(vmm) from=700u to=740u
.meas tran vbr_min min v(xchannel.vbr) from=750u to=770u
.meas tran vbr_max max v(xchannel.vbr) from=750u to=770u
.meas tran vmm_min min v(vmm) from=750u to=770u
.meas tran vmm_max max v(vmm) from=750u to=770u
.meas tran vbr_fall_min min v(xchannel.vbr) from=1000u to=1010u
.meas tran vbr_fall_max max v(xchannel.vbr) from=1000u to=1010u
.meas tran vmm_fall_min min v(vmm) from=1000u to=1010u
.meas tran vmm_fall_max max v(vmm) from=1000u to=1010u
.meas tran vbr_1us find v(xchannel.vbr) at=1001u
.meas tran vmm_1us find v(vmm) at=1001u
.meas tran vbr_kick_mv param='max(max(vbr_max - vbr_rest, vbr_rest - vbr_min), max(vbr_fall_max - vbr_rest, vbr_rest - vbr_fall_min))*1e3'
.meas tran vmm_kick_mv param='max(max(vmm_max - vmm_rest, vmm_rest - vmm_min), max(vmm_fall_max - vmm_rest, vmm_rest - vmm_fall_min))*1e3'
.meas tran vbr_reset_mv param='(vbr_1us - vbr_rest)*1e3'
.meas tran vmm_reset_mv param='(vmm_1us - vmm_rest)*1e3'
.end
