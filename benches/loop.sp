loop: loop gain of the amplifier and the sample-and-hold in every switch state, Middlebrook's double injection

.include stage.inc

* The operating point starts from the end of the power-up deck (stage_powerup.sp), which
* scripts/powered.py turns into nodesets. From zero, ngspice's stepping does not reach the running
* bias at 0 C (design note "Loop bench: a sign in the current injection, and the operating point
* at 0 C").
.include stage_nodeset.inc

.control
* A loop gain is only worth reading around the switched circuit's own operating point. Where the
* operating point fails and ngspice's transient fallback leaves vmm or the outputs elsewhere, the
* bench prints no phase margin, so the row fails rather than report a broken circuit.
set op_bad = 0
.endc
.include stage_op.inc
.control
* phase 2: amplifier in reset, sample-and-hold holding
set mb_loop = reset mb_vz = vz_amp mb_iz = iz_amp mb_drv = a_drv mb_load = a_out
.endc
.include middlebrook.inc
.control
set mb_loop = hold mb_vz = vz_sh mb_iz = iz_sh mb_drv = s_drv mb_load = vout
.endc
.include middlebrook.inc

.control
* R: amplifier out of reset with C1 on vbr, sample-and-hold in reset
alterparam state=1
reset
.endc
.include stage_op.inc
.control
set mb_loop = amplify_r mb_vz = vz_amp mb_iz = iz_amp mb_drv = a_drv mb_load = a_out
.endc
.include middlebrook.inc
.control
set mb_loop = sh_reset mb_vz = vz_sh mb_iz = iz_sh mb_drv = s_drv mb_load = vout
.endc
.include middlebrook.inc

.control
* S: C1 on the bridge, Cf from s_inn to s_out
alterparam state=2
reset
.endc
.include stage_op.inc
.control
set mb_loop = amplify mb_vz = vz_amp mb_iz = iz_amp mb_drv = a_drv mb_load = a_out
.endc
.include middlebrook.inc
.control
set mb_loop = transfer mb_vz = vz_sh mb_iz = iz_sh mb_drv = s_drv mb_load = vout
.endc
.include middlebrook.inc

.control
let pm_worst_phase2 = min({$mb_plot_reset}.pm_reset, {$mb_plot_hold}.pm_hold)
let pm_worst_r = min({$mb_plot_amplify_r}.pm_amplify_r, {$mb_plot_sh_reset}.pm_sh_reset)
let pm_worst_s = min({$mb_plot_amplify}.pm_amplify, {$mb_plot_transfer}.pm_transfer)
let pm_deg = min(pm_worst_phase2, min(pm_worst_r, pm_worst_s))
echo op_bad = $op_bad
if $op_bad eq 0
  print pm_deg
end
.endc
.end
