* ota alone: open-loop gain, GBW, phase margin of its four loops, supply current, follower settling
.param ibias=5u vcm={0.4*vdd} step=175m

* Each loop is broken at the inverting input: 1 GOhm closes it at DC, 1 F injects the test signal.
* An inductor break was dropped because it rings with C1 near 15 Hz and loads the output at 0.1 Hz.

* supply and common mode
vdd vdd 0 {vdd}
vcm cm0 0 {vcm}
rcm cm0 cm 1k

* reset loop, 500 Ohm switch into C1 + C2
* The load is kit MIM (107 pF) so that it follows the cap corner (118 pF at wcs).
vpa vdd vdda 0
iba iba 0 {ibias}
riba iba 0 100meg
xa vdda 0 cm inna outa iba ota
rsw outa fba 500
xcla fba 0 cap_cmim w=267.1u l=267.1u
rba fba inna 1g
ca inna inj 1

* open loop with the phase-1 load (6 pF), for A0 and GBW
vpo vdd vddo 0
ibo ibo 0 {ibias}
ribo ibo 0 100meg
xo vddo 0 cm inno outo ibo ota
clo outo 0 6p
rbo outo inno 1g
co inno inj 1

* phase 1: C2 from out to inn, C1 to ground, 6 pF load
vp1 vdd vdd1 0
ib1 ib1 0 {ibias}
rib1 ib1 0 100meg
x1 vdd1 0 cm inn1 out1 ib1 ota
cl1 out1 0 6p
c2 out1 fb1 1.5p
c1 fb1 0 105p
rdc1 out1 fb1 1g
rb1 fb1 inn1 1g
cj1 inn1 inj 1

* sample-and-hold in sample: unity feedback, 4 pF
vps vdd vdds 0
ibs ibs 0 {ibias}
ribs ibs 0 100meg
xs vdds 0 cm inns outs ibs ota
cls outs 0 4p
rbs outs inns 1g
cs inns inj 1

* sample-and-hold in hold: Csh from out to inn, 5 pF ADC load
vph vdd vddh 0
ibh ibh 0 {ibias}
ribh ibh 0 100meg
xh vddh 0 cm innh outh ibh ota
clh outh 0 5p
csh outh fbh 4p
rdch outh fbh 1g
rbh fbh innh 1g
chh innh inj 1

* output swing: the offset source in the DC path puts out at vmm + 0.35 V and vmm - 0.35 V
vpu vdd vddu 0
ibu ibu 0 {ibias}
ribu ibu 0 100meg
xu vddu 0 cm innu outu ibu ota
clu outu 0 6p
vsu outu shu 0.35
rbu shu innu 1g
cu innu inj 1
vpd vdd vddl 0
ibd ibd 0 {ibias}
ribd ibd 0 100meg
xd vddl 0 cm innd outd ibd ota
cld outd 0 6p
vsd outd shd -0.35
rbd shd innd 1g
cd innd inj 1

vinj inj 0 dc 0 ac 1

* follower step into the ADC load, 175 mV through 1 kOhm with a 10 ns edge
vpf vdd vddf 0
ibf ibf 0 {ibias}
ribf ibf 0 100meg
vstep inf0 0 pwl(0 {vcm} 5u {vcm} 5.01u {vcm+step})
rstep inf0 inf 1k
xf vddf 0 inf outf outf ibf ota
clf outf 0 5p

.control
save fba inna outo inno fb1 inn1 outs inns fbh innh outu innu outd innd outf vpa#branch
op

ac dec 40 0.1 100meg
let ta = -v(fba)/v(inna)
let to = -v(outo)/v(inno)
let t1 = -v(fb1)/v(inn1)
let ts = -v(outs)/v(inns)
let th = -v(fbh)/v(innh)
let tu = -v(outu)/v(innu)
let td = -v(outd)/v(innd)
let ta_db = db(ta)
let ta_ph = 180/pi*cph(ta)
let to_db = db(to)
let t1_db = db(t1)
let t1_ph = 180/pi*cph(t1)
let ts_db = db(ts)
let ts_ph = 180/pi*cph(ts)
let th_db = db(th)
let th_ph = 180/pi*cph(th)
let tu_db = db(tu)
let td_db = db(td)

* open loop
meas ac a0_db find to_db at=0.1
meas ac a0_hi find tu_db at=0.1
meas ac a0_lo find td_db at=0.1
if a0_hi < a0_lo
  let a0_swing_db = a0_hi
else
  let a0_swing_db = a0_lo
end
print a0_swing_db
meas ac a10k find to_db at=10k
let gbw_khz = 10*10^(a10k/20)
print gbw_khz

* loop gains
meas ac ugf_a when ta_db=0
meas ac ph_a find ta_ph when ta_db=0
let pm_deg = 180 + ph_a
let ugf_reset_khz = ugf_a/1000
print pm_deg ugf_reset_khz
meas ac ugf_1 when t1_db=0
meas ac ph_1 find t1_ph when t1_db=0
let pm_phase1_deg = 180 + ph_1
let bgbw_khz = ugf_1/1000
print pm_phase1_deg bgbw_khz
meas ac ugf_s when ts_db=0
meas ac ph_s find ts_ph when ts_db=0
let pm_sample_deg = 180 + ph_s
print pm_sample_deg
meas ac ugf_h when th_db=0
meas ac ph_h find th_ph when th_db=0
let pm_hold_deg = 180 + ph_h
print pm_hold_deg

* supply current and settling
tran 10n 30u
meas tran idd avg vpa#branch from=1u to=4u
let idd_ua = idd*1e6
print idd_ua
meas tran vfinal find v(outf) at=30u
let err = abs(v(outf) - vfinal)
meas tran tband when err=175u fall=last
let settle_us = (tband - 5u)*1e6
print settle_us
.endc

.end
