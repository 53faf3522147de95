* gain_stage: offset-cancelled amplifier (gain 70) and charge-transfer sample-and-hold
.subckt gain_stage vdd vss vmm vbr bp bn ib_amp ib_sh p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b
+ ra rd pr ps ph ph_b vout
xcore vdd vss vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b ra rd pr ps ph ph_b
+ a_inp a_inn a_out s_inp s_inn vout gain_core
xamp vdd vss a_inp a_inn a_out ib_amp ota
xsh vdd vss s_inp s_inn vout ib_sh ota_sh

* estimated wire loads between the blocks
xw_aout a_out vss cparasitic c=30f
xw_vout vout vss cparasitic c=50f
.ends
