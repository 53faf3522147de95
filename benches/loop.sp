loop: loop gain of the amplifier and the sample-and-hold in both phases, Middlebrook's double injection

.include bridge.inc

* the bias converges at full supply only with a path to ground on every node, 0.3 pA at 3 V
.option rshunt=1e13

vdd vdd 0 {vdd}

* the switches held in one phase by quiet sources; phase1 = 1 moves them to phase 1
.param phase1=0
vp1a p1a 0 {vdd*phase1}
vp1ab p1a_b 0 {vdd*(1-phase1)}
vp1d p1d 0 {vdd*phase1}
vp1db p1d_b 0 {vdd*(1-phase1)}
vp2a p2a 0 {vdd*(1-phase1)}
vp2ab p2a_b 0 {vdd*phase1}
vp2d p2d 0 {vdd*(1-phase1)}
vp2db p2d_b 0 {vdd*phase1}

xbias vdd 0 ib_amp ib_sh ib_dac vmm vbr bias
vddd vddd 0 {vddd}
vcode vcode 0 {vddd}
xdac vdd 0 vddd ib_dac 0 0 0 0 0 0 0 vcode bp bn dac
xbridge bp bn 0 bridge dr=0
xcore vdd 0 vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b a_inp a_inn a_out s_inp s_inn vout gain_core
cadc vout 0 5p

* each op-amp drives its load through a series source and a shunt current source for the injections
xamp vdd 0 a_inp a_inn a_drv ib_amp ota
vz_amp a_out a_drv dc 0 ac 0
iz_amp 0 a_out dc 0 ac 0
xsh vdd 0 s_inp s_inn s_drv ib_sh ota
vz_sh vout s_drv dc 0 ac 0
iz_sh 0 vout dc 0 ac 0

* Nodes that float in one phase get a DC path through 1 GH, which sets the operating point
* that the switched circuit reaches and is open above a few hertz. A resistor would need to be
* so large that switch leakage would move the operating point by volts.
ldc_ainn a_inn a_out 1g
ldc_ainp a_inp vmm 1g
ldc_sinn s_inn vout 1g
ldc_sinp s_inp vmm 1g

.control
set units=degrees

* A loop gain is only worth reading around the switched circuit's own operating point. Where the
* operating point fails and ngspice's transient fallback leaves vmm or the outputs elsewhere, the
* bench prints no phase margin, so the row fails rather than report a broken circuit.
set op_bad = 0
op
if abs(v(vmm) - 0.4*v(vdd)) gt 0.02
  set op_bad = 1
end
if abs(v(a_out) - v(vmm)) gt 0.05
  set op_bad = 1
end

* phase 2: amplifier in reset, sample-and-hold in hold
alter vz_amp ac=1
ac dec 20 1 100meg
alter vz_amp ac=0
alter iz_amp ac=1
ac dec 20 1 100meg
alter iz_amp ac=0
alter vz_sh ac=1
ac dec 20 1 100meg
alter vz_sh ac=0
alter iz_sh ac=1
ac dec 20 1 100meg
alter iz_sh ac=0

* phase 1: amplifier amplifying, sample-and-hold sampling
alterparam phase1=1
reset
op
if abs(v(vmm) - 0.4*v(vdd)) gt 0.02
  set op_bad = 1
end
alter vz_amp ac=1
ac dec 20 1 100meg
alter vz_amp ac=0
alter iz_amp ac=1
ac dec 20 1 100meg
alter iz_amp ac=0
alter vz_sh ac=1
ac dec 20 1 100meg
alter vz_sh ac=0
alter iz_sh ac=1
ac dec 20 1 100meg

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(load), Ti = -i(driver)/i(load)
* i(vz) runs from the load to the driver, so i(driver) = -i(vz) and i(load) = 1 - i(vz)
setplot ac8
let tv_reset = -ac1.v(a_drv)/ac1.v(a_out)
let ti_reset = ac2.i(vz_amp)/(1 - ac2.i(vz_amp))
let t_reset = (tv_reset*ti_reset - 1)/(tv_reset + ti_reset + 2)
let tv_hold = -ac3.v(s_drv)/ac3.v(vout)
let ti_hold = ac4.i(vz_sh)/(1 - ac4.i(vz_sh))
let t_hold = (tv_hold*ti_hold - 1)/(tv_hold + ti_hold + 2)
let tv_amplify = -ac5.v(a_drv)/ac5.v(a_out)
let ti_amplify = ac6.i(vz_amp)/(1 - ac6.i(vz_amp))
let t_amplify = (tv_amplify*ti_amplify - 1)/(tv_amplify + ti_amplify + 2)
let tv_sample = -ac7.v(s_drv)/ac7.v(vout)
let ti_sample = ac8.i(vz_sh)/(1 - ac8.i(vz_sh))
let t_sample = (tv_sample*ti_sample - 1)/(tv_sample + ti_sample + 2)

let db_reset = db(t_reset)
let ph_reset = cph(t_reset)
let db_hold = db(t_hold)
let ph_hold = cph(t_hold)
let db_amplify = db(t_amplify)
let ph_amplify = cph(t_amplify)
let db_sample = db(t_sample)
let ph_sample = cph(t_sample)

meas ac f_reset when db_reset=0 fall=1
meas ac f_hold when db_hold=0 fall=1
meas ac f_amplify when db_amplify=0 fall=1
meas ac f_sample when db_sample=0 fall=1
meas ac phase_reset find ph_reset at=f_reset
meas ac phase_hold find ph_hold at=f_hold
meas ac phase_amplify find ph_amplify at=f_amplify
meas ac phase_sample find ph_sample at=f_sample
meas ac a0_reset find db_reset at=1

* cph can start a turn away at low frequency, so each phase is taken into (-360, 0] first
let pm_reset = 180 + phase_reset - 360*ceil(phase_reset/360)
let pm_hold = 180 + phase_hold - 360*ceil(phase_hold/360)
let pm_amplify = 180 + phase_amplify - 360*ceil(phase_amplify/360)
let pm_sample = 180 + phase_sample - 360*ceil(phase_sample/360)
let pm_deg = min(min(pm_reset, pm_hold), min(pm_amplify, pm_sample))
let ugf_reset_khz = f_reset/1e3
let ugf_amplify_khz = f_amplify/1e3
let ugf_sample_khz = f_sample/1e3
let ugf_hold_khz = f_hold/1e3
print pm_reset pm_hold pm_amplify pm_sample
print ugf_reset_khz ugf_amplify_khz ugf_sample_khz ugf_hold_khz
echo op_bad = $op_bad
if $op_bad eq 0
  print pm_deg
end
.endc
.end
