ota: the amplifier's op-amp (ota) and the sample-and-hold's (ota_sh) in each of their loads
.param ibias=5u vcm={0.4*vdd} vbr={vdd/12} swing=350m

* Every load is kit MIM and every switch kit MOS with its gate at the level of its phase, as in
* gain_core. The loop gains come from Middlebrook's double injection at each output
* (middlebrook.inc), so the inverting input keeps its own capacitance in the loop.
* Where an input would float, 1 GOhm from the output closes its DC path. That resistor and the
* other fixture resistors are noiseless, so .noise sees the op-amp and the switches only.

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vvbr vbr 0 {vbr}
vinj inj 0 dc 0 ac 0

* ota, phase 2: reset through sw3 into C1 + C2
vp_ar vdd vdd_ar 0
ib_ar ib_ar 0 {ibias}
xar vdd_ar 0 inp_ar inn_ar drv_ar ib_ar ota
vz_ar out_ar drv_ar dc 0 ac 0
iz_ar 0 out_ar dc 0 ac 0
xw_ar out_ar 0 cparasitic c=50f
xsw3_ar inn_ar vdd out_ar 0 sg13_hv_nmos w=12u l=0.45u ng=2
xc1_ar inn_ar c1b_ar cap_cmim w=152.75u l=152.75u
xsw2_ar c1b_ar vdd vbr 0 sg13_hv_nmos w=4u l=0.45u ng=1
xc2_ar inn_ar c2b_ar cap_cmim w=18.2u l=18.2u
xsw4n_ar c2b_ar 0 out_ar 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw4p_ar c2b_ar vdd out_ar vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsw5n_ar c2b_ar vdd cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw5p_ar c2b_ar 0 cm vdd sg13_hv_pmos w=4u l=0.45u ng=1
* sw6 is open in reset, and its far side is taken to cm, because the floating plate of Csh
* leaves a node that only junction leakage holds and the operating point fails at 0 C.
xsw6n_ar out_ar 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw6p_ar out_ar vdd cm vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsw3d_ar inp_ar vdd cm 0 sg13_hv_nmos w=12u l=0.45u ng=2
xc1d_ar inp_ar c1db_ar cap_cmim w=152.75u l=152.75u
xsw2d_ar c1db_ar vdd vbr 0 sg13_hv_nmos w=4u l=0.45u ng=1
xc2d_ar inp_ar cm cap_cmim w=18.2u l=18.2u

* ota, phase 1 (R): C2 across, C1 on vbr, Csh to the sample-and-hold's virtual ground (cm)
vp_ap vdd vdd_ap 0
ib_ap ib_ap 0 {ibias}
xap vdd_ap 0 inp_ap inn_ap drv_ap ib_ap ota
vz_ap out_ap drv_ap dc 0 ac 0
iz_ap 0 out_ap dc 0 ac 0
xw_ap out_ap 0 cparasitic c=50f
xsw3_ap inn_ap 0 out_ap 0 sg13_hv_nmos w=12u l=0.45u ng=2
xc1_ap inn_ap c1b_ap cap_cmim w=152.75u l=152.75u
xsw2_ap c1b_ap vdd vbr 0 sg13_hv_nmos w=4u l=0.45u ng=1
xc2_ap inn_ap c2b_ap cap_cmim w=18.2u l=18.2u
xsw4n_ap c2b_ap vdd out_ap 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw4p_ap c2b_ap 0 out_ap vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsw5n_ap c2b_ap 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw5p_ap c2b_ap vdd cm vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsw6n_ap out_ap vdd cshb_ap 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw6p_ap out_ap 0 cshb_ap vdd sg13_hv_pmos w=4u l=0.45u ng=1
xcsh_ap cshb_ap cm cap_cmim w=44.7u l=44.7u
rdc_ap out_ap inn_ap 1g noisy=0
xsw3d_ap inp_ap 0 cm 0 sg13_hv_nmos w=12u l=0.45u ng=2
xc1d_ap inp_ap c1db_ap cap_cmim w=152.75u l=152.75u
xsw2d_ap c1db_ap vdd vbr 0 sg13_hv_nmos w=4u l=0.45u ng=1
xc2d_ap inp_ap cm cap_cmim w=18.2u l=18.2u
rdcd_ap cm inp_ap 1g noisy=0

* ota open loop with the phase-1 load: out at vmm and vmm +/- swing for A0, and the GBW
vp_am vdd vdd_am 0
ib_am ib_am 0 {ibias}
xam vdd_am 0 cm inn_am out_am ib_am ota
xcl_am out_am 0 cap_cmim w=47.6u l=47.6u
rdc_am out_am inn_am 1g noisy=0
cj_am inn_am inj 1
vp_ah vdd vdd_ah 0
ib_ah ib_ah 0 {ibias}
xah vdd_ah 0 cm inn_ah out_ah ib_ah ota
xcl_ah out_ah 0 cap_cmim w=47.6u l=47.6u
vs_ah out_ah sh_ah {swing}
rdc_ah sh_ah inn_ah 1g noisy=0
cj_ah inn_ah inj 1
vp_al vdd vdd_al 0
ib_al ib_al 0 {ibias}
xal vdd_al 0 cm inn_al out_al ib_al ota
xcl_al out_al 0 cap_cmim w=47.6u l=47.6u
vs_al out_al sh_al {-swing}
rdc_al sh_al inn_al 1g noisy=0
cj_al inn_al inj 1

* ota_sh, phase 1 (R): reset through sw7, Csh on a_out (cm), Cf on vmm, 5 pF of ADC load
vp_sr vdd vdd_sr 0
ib_sr ib_sr 0 {ibias}
xsr vdd_sr 0 inp_sr inn_sr drv_sr ib_sr ota_sh
vz_sr out_sr drv_sr dc 0 ac 0
iz_sr 0 out_sr dc 0 ac 0
xw_sr out_sr 0 cparasitic c=50f
xadc_sr out_sr 0 cap_cmim w=57.7u l=57.7u
xsw7_sr inn_sr vdd out_sr 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcsh_sr inn_sr cshb_sr cap_cmim w=44.7u l=44.7u
xsw6n_sr cshb_sr vdd cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw6p_sr cshb_sr 0 cm vdd sg13_hv_pmos w=4u l=0.45u ng=1
xcf_sr inn_sr cfb_sr cap_cmim w=44.7u l=44.7u
xsw8_sr cfb_sr vdd cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9n_sr cfb_sr 0 out_sr 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9p_sr cfb_sr vdd out_sr vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsw7d_sr inp_sr vdd cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcshd_sr inp_sr cm cap_cmim w=44.7u l=44.7u
xcfd_sr inp_sr cm cap_cmim w=44.7u l=44.7u

* ota_sh, phase 1 (S): Cf across, Csh from a_out (cm)
vp_ss vdd vdd_ss 0
ib_ss ib_ss 0 {ibias}
xss vdd_ss 0 inp_ss inn_ss drv_ss ib_ss ota_sh
vz_ss out_ss drv_ss dc 0 ac 0
iz_ss 0 out_ss dc 0 ac 0
xw_ss out_ss 0 cparasitic c=50f
xadc_ss out_ss 0 cap_cmim w=57.7u l=57.7u
xsw7_ss inn_ss 0 out_ss 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcsh_ss inn_ss cshb_ss cap_cmim w=44.7u l=44.7u
xsw6n_ss cshb_ss vdd cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw6p_ss cshb_ss 0 cm vdd sg13_hv_pmos w=4u l=0.45u ng=1
xcf_ss inn_ss cfb_ss cap_cmim w=44.7u l=44.7u
xsw8_ss cfb_ss 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9n_ss cfb_ss vdd out_ss 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9p_ss cfb_ss 0 out_ss vdd sg13_hv_pmos w=4u l=0.45u ng=1
rdc_ss out_ss inn_ss 1g noisy=0
xsw7d_ss inp_ss 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcshd_ss inp_ss cm cap_cmim w=44.7u l=44.7u
xcfd_ss inp_ss cm cap_cmim w=44.7u l=44.7u
rdcd_ss cm inp_ss 1g noisy=0

* ota_sh, phase 2 (hold): Cf across, Csh's far plate left on the open sw6
vp_sh vdd vdd_sh 0
ib_sh ib_sh 0 {ibias}
xsh vdd_sh 0 inp_sh inn_sh drv_sh ib_sh ota_sh
vz_sh out_sh drv_sh dc 0 ac 0
iz_sh 0 out_sh dc 0 ac 0
xw_sh out_sh 0 cparasitic c=50f
xadc_sh out_sh 0 cap_cmim w=57.7u l=57.7u
xsw7_sh inn_sh 0 out_sh 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcsh_sh inn_sh cshb_sh cap_cmim w=44.7u l=44.7u
xsw6n_sh cshb_sh 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw6p_sh cshb_sh vdd cm vdd sg13_hv_pmos w=4u l=0.45u ng=1
xcf_sh inn_sh cfb_sh cap_cmim w=44.7u l=44.7u
xsw8_sh cfb_sh 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9n_sh cfb_sh vdd out_sh 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9p_sh cfb_sh 0 out_sh vdd sg13_hv_pmos w=4u l=0.45u ng=1
rdc_sh out_sh inn_sh 1g noisy=0
xsw7d_sh inp_sh 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcshd_sh inp_sh cshbd_sh cap_cmim w=44.7u l=44.7u
xsw6d_sh cshbd_sh 0 cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcfd_sh inp_sh cm cap_cmim w=44.7u l=44.7u
rdcd_sh cm inp_sh 1g noisy=0

* ota_sh through R into S, then a_out steps down by swing at 4 us and back at 44 us
* The switches follow their phases here, so s_inn floats on its capacitors through S as in
* gain_core. A 1 GOhm path would discharge Cf by 0.1 mV a microsecond.
vra ra 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vrd rd 0 pwl(0 {vdd} 2.1u {vdd} 2.11u 0)
vph ph 0 pwl(0 0 2.2u 0 2.21u {vdd})
vphb ph_b 0 pwl(0 {vdd} 2.2u {vdd} 2.21u 0)
vaout aout_st 0 pwl(0 {vcm} 4u {vcm} 4.01u {vcm-swing} 44u {vcm-swing} 44.01u {vcm})
vp_st vdd vdd_st 0
ib_st ib_st 0 {ibias}
xst vdd_st 0 inp_st inn_st out_st ib_st ota_sh
xw_st out_st 0 cparasitic c=50f
xadc_st out_st 0 cap_cmim w=57.7u l=57.7u
xsw7_st inn_st ra out_st 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcsh_st inn_st cshb_st cap_cmim w=44.7u l=44.7u
xsw6n_st cshb_st vdd aout_st 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw6p_st cshb_st 0 aout_st vdd sg13_hv_pmos w=4u l=0.45u ng=1
xcf_st inn_st cfb_st cap_cmim w=44.7u l=44.7u
xsw8_st cfb_st rd cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9n_st cfb_st ph out_st 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw9p_st cfb_st ph_b out_st vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsw7d_st inp_st ra cm 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcshd_st inp_st cm cap_cmim w=44.7u l=44.7u
xcfd_st inp_st cm cap_cmim w=44.7u l=44.7u

* ota_sh open loop into the ADC load, as for ota
vp_sm vdd vdd_sm 0
ib_sm ib_sm 0 {ibias}
xsm vdd_sm 0 cm inn_sm out_sm ib_sm ota_sh
xcl_sm out_sm 0 cap_cmim w=57.7u l=57.7u
rdc_sm out_sm inn_sm 1g noisy=0
cj_sm inn_sm inj 1
vp_su vdd vdd_su 0
ib_su ib_su 0 {ibias}
xsu vdd_su 0 cm inn_su out_su ib_su ota_sh
xcl_su out_su 0 cap_cmim w=57.7u l=57.7u
vs_su out_su sh_su {swing}
rdc_su sh_su inn_su 1g noisy=0
cj_su inn_su inj 1
vp_sd vdd vdd_sd 0
ib_sd ib_sd 0 {ibias}
xsd vdd_sd 0 cm inn_sd out_sd ib_sd ota_sh
xcl_sd out_sd 0 cap_cmim w=57.7u l=57.7u
vs_sd out_sd sh_sd {-swing}
rdc_sd sh_sd inn_sd 1g noisy=0
cj_sd inn_sd inj 1

.control
set wr_singlescale
set wr_vecnames
op
let amp_offset_mv = 1000*(v(out_ar) - v(cm))
let sh_offset_mv = 1000*(v(out_sr) - v(cm))
print amp_offset_mv sh_offset_mv

* A failed operating point quietly becomes a transient one, which can leave a copy at a rail, so
* the run stops unless every output sits where its feedback puts it.
let op_error = abs(v(out_ar) - v(cm))
let op_error = max(op_error, abs(v(out_ap) - v(cm)))
let op_error = max(op_error, abs(v(out_am) - v(cm)))
let op_error = max(op_error, abs(v(out_ah) - v(cm) - 0.35))
let op_error = max(op_error, abs(v(out_al) - v(cm) + 0.35))
let op_error = max(op_error, abs(v(out_sr) - v(cm)))
let op_error = max(op_error, abs(v(out_ss) - v(cm)))
let op_error = max(op_error, abs(v(out_sh) - v(cm)))
let op_error = max(op_error, abs(v(out_st) - v(cm)))
let op_error = max(op_error, abs(v(out_sm) - v(cm)))
let op_error = max(op_error, abs(v(out_su) - v(cm) - 0.35))
let op_error = max(op_error, abs(v(out_sd) - v(cm) + 0.35))
if op_error gt 0.05
  echo "ota: an output is more than 50 mV from its operating point"
  quit 1
end
.endc

* loop gains
.control
set mb_loop = amp_reset mb_vz = vz_ar mb_iz = iz_ar mb_drv = drv_ar mb_load = out_ar
.endc
.include middlebrook.inc
.control
set mb_loop = amp_phase1 mb_vz = vz_ap mb_iz = iz_ap mb_drv = drv_ap mb_load = out_ap
.endc
.include middlebrook.inc
.control
set mb_loop = sh_reset mb_vz = vz_sr mb_iz = iz_sr mb_drv = drv_sr mb_load = out_sr
.endc
.include middlebrook.inc
.control
set mb_loop = sh_sample mb_vz = vz_ss mb_iz = iz_ss mb_drv = drv_ss mb_load = out_ss
.endc
.include middlebrook.inc
.control
set mb_loop = sh_hold mb_vz = vz_sh mb_iz = iz_sh mb_drv = drv_sh mb_load = out_sh
.endc
.include middlebrook.inc

.control
* open-loop gain at 0.1 Hz, where 1 F holds the input and 1 GOhm is open; GBW from the gain at 10 kHz
alter vinj ac=1
ac dec 10 0.1 10k
alter vinj ac=0
let a_am = db(-v(out_am)/v(inn_am))
let a_ah = db(-v(out_ah)/v(inn_ah))
let a_al = db(-v(out_al)/v(inn_al))
let a_sm = db(-v(out_sm)/v(inn_sm))
let a_su = db(-v(out_su)/v(inn_su))
let a_sd = db(-v(out_sd)/v(inn_sd))
meas ac a0_amp_db find a_am at=0.1
meas ac a0_amp_high_db find a_ah at=0.1
meas ac a0_amp_low_db find a_al at=0.1
meas ac a0_sh_db find a_sm at=0.1
meas ac a0_sh_high_db find a_su at=0.1
meas ac a0_sh_low_db find a_sd at=0.1
let a0_amp_swing_db = min(a0_amp_db, min(a0_amp_high_db, a0_amp_low_db))
let a0_sh_swing_db = min(a0_sh_db, min(a0_sh_high_db, a0_sh_low_db))
print a0_amp_swing_db a0_sh_swing_db
meas ac a_amp_10k find a_am at=10k
meas ac a_sh_10k find a_sm at=10k
let gbw_amp_khz = 10*10^(a_amp_10k/20)
let gbw_sh_khz = 10*10^(a_sh_10k/20)
print gbw_amp_khz gbw_sh_khz

* supply currents before the step, and the sample-and-hold's settling both ways
tran 5n 84u
meas tran i_amp avg vp_ap#branch from=0.5u to=1.5u
meas tran i_sh avg vp_st#branch from=0.5u to=1.5u
let idd_amp_ua = i_amp*1e6
let idd_sh_ua = i_sh*1e6
print idd_amp_ua idd_sh_ua
meas tran v_up find v(out_st) at=44u
meas tran v_down find v(out_st) at=84u
* 0.01% of swing
let band = 35e-6
let err_up = abs(v(out_st) - v_up)
let err_down = abs(v(out_st) - v_down)
meas tran t_up when err_up=band cross=last from=4u to=44u
meas tran t_down when err_down=band cross=last from=44u to=84u
let settle_up_us = (t_up - 4u)*1e6
let settle_down_us = (t_down - 44u)*1e6
let settle_sh_us = max(settle_up_us, settle_down_us)
print settle_up_us settle_down_us settle_sh_us

* output noise of ota in phase 1 and of ota_sh in hold, every device's part in its own column
* noise leaves its integrated plot current, and ngspice numbers plots across analyses, so the
* integrated plot is dropped to make the spectra current
noise v(out_ap) vinj dec 20 0.1 1g 1
destroy $curplot
wrdata ota_phase1_noise.txt all
noise v(out_sh) vinj dec 20 0.1 1g 1
destroy $curplot
wrdata ota_sh_hold_noise.txt all
.endc
.end
