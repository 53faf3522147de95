supply: current of the whole channel over two whole sample periods, and by block

.include ../spice/alpine_gauge.spice
.include ../spice/gain_stage.spice
.include bridge.inc
.include adc.inc

.include harness.inc

* the bridge excitation comes from its own source, so it stays out of the figure
xbridge bp bn 0 bridge dr=0

vp_channel vdd vdd_channel 0
vpd_channel vddd vddd_channel 0
xchannel vdd_channel 0 vddd_channel bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm alpine_gauge
xadc vout vmm strobe cmp adc_model

* The same channel once more, built from its blocks as alpine_gauge and gain_stage build it, with
* a 0 V probe from vdd into each block, for the current by block. The row reads the first copy.
xbridge_b bp_b bn_b 0 bridge dr=0
vp_bias vdd vdd_bias 0
vp_dac vdd vdd_dac 0
vp_phases vdd vdd_phases 0
vp_core vdd vdd_core 0
vp_amp vdd vdd_amp 0
vp_sh vdd vdd_sh 0
xbias_b vdd_bias 0 ib_amp_b ib_sh_b ib_dac_b ib_ph_b vmm_b vbr_b bias
xdac_b vdd_dac 0 vddd ib_dac_b d0 d1 d2 d3 d4 d5 d6 d7 bp_b bn_b dac
xphases_b vdd_phases 0 vddd clk ib_ph_b p1a_b p1ab_b p1d_b p1db_b p2a_b p2ab_b p2d_b p2db_b
+ ra_b rd_b pr_b ps_b ph_b phb_b phases
xcore_b vdd_core 0 vmm_b vbr_b bp_b bn_b p1a_b p1ab_b p1d_b p1db_b p2a_b p2ab_b p2d_b p2db_b
+ ra_b rd_b pr_b ps_b ph_b phb_b a_inp_b a_inn_b a_out_b s_inp_b s_inn_b vout_b gain_core
xamp_b vdd_amp 0 a_inp_b a_inn_b a_out_b ib_amp_b ota
xsh_b vdd_sh 0 s_inp_b s_inn_b vout_b ib_sh_b ota_sh
xadc_b vout_b vmm_b strobe cmp_b adc_model

* wire loads of alpine_gauge and gain_stage
xw_aout_b a_out_b 0 cparasitic c=30f
xw_vout_b vout_b 0 cparasitic c=50f
xw_bp_b bp_b 0 cparasitic c=100f
xw_bn_b bn_b 0 cparasitic c=100f
xw_vmm_b vmm_b 0 cparasitic c=100f
xw_vbr_b vbr_b 0 cparasitic c=100f
xw_p1a_b p1a_b 0 cparasitic c=50f
xw_p1d_b p1d_b 0 cparasitic c=50f
xw_p2a_b p2a_b 0 cparasitic c=50f
xw_p2d_b p2d_b 0 cparasitic c=50f
xw_p1ab_b p1ab_b 0 cparasitic c=50f
xw_p1db_b p1db_b 0 cparasitic c=50f
xw_p2ab_b p2ab_b 0 cparasitic c=50f
xw_p2db_b p2db_b 0 cparasitic c=50f
xw_ra_b ra_b 0 cparasitic c=50f
xw_rd_b rd_b 0 cparasitic c=50f
xw_pr_b pr_b 0 cparasitic c=50f
xw_ps_b ps_b 0 cparasitic c=50f
xw_ph_b ph_b 0 cparasitic c=50f
xw_phb_b phb_b 0 cparasitic c=50f

.tran 1u 1.25m uic
.save v(vout) i(vp_channel) i(vpd_channel) i(vp_bias) i(vp_dac) i(vp_phases) i(vp_core) i(vp_amp) i(vp_sh)

.meas tran i_vdd avg i(vp_channel) from=250u to=1250u
.meas tran i_vddd avg i(vpd_channel) from=250u to=1250u
.meas tran i_bias avg i(vp_bias) from=250u to=1250u
.meas tran i_dac avg i(vp_dac) from=250u to=1250u
.meas tran i_phases avg i(vp_phases) from=250u to=1250u
.meas tran i_core avg i(vp_core) from=250u to=1250u
.meas tran i_amp avg i(vp_amp) from=250u to=1250u
.meas tran i_sh avg i(vp_sh) from=250u to=1250u
.meas tran idd_ua param='(i_vdd + i_vddd)*1e6'
.meas tran idd_bias_ua param='i_bias*1e6'
.meas tran idd_dac_ua param='i_dac*1e6'
.meas tran idd_phases_ua param='i_phases*1e6'
.meas tran idd_core_ua param='i_core*1e6'
.meas tran idd_amp_ua param='i_amp*1e6'
.meas tran idd_sh_ua param='i_sh*1e6'
.meas tran idd_blocks_ua param='(i_bias + i_dac + i_phases + i_core + i_amp + i_sh)*1e6'
.end
