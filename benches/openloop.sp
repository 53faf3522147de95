openloop: DC open-loop gain of the amplifier and the sample-and-hold op-amp at the channel's operating point

.param rdc=1g cinj=1
.include openloop.inc

* The operating point starts from the end of the power-up deck (openloop_powerup.sp), because from
* zero ngspice's stepping does not reach the running bias at 0 C.
.include openloop_nodeset.inc

.control
set op_bad = 0
op
if abs(v(vmm) - 0.4*v(vdd)) gt 0.02
  set op_bad = 1
end
if abs(v(amp_out) - v(vmm)) gt 0.05
  set op_bad = 1
end
if abs(v(sh_out) - v(vmm)) gt 0.05
  set op_bad = 1
end
echo op_bad = $op_bad
if $op_bad eq 0
  let vmm_v = v(vmm)
  print vmm_v
end

* 10 mHz lies three decades under the op-amps' dominant pole
ac lin 1 10m 10m
let a0_amp = mag(v(amp_out))/mag(v(amp_inn) - v(vmm))
let a0_sh = mag(v(sh_out))/mag(v(sh_inn) - v(vmm))
if $op_bad eq 0
  print a0_amp a0_sh
end
.endc
.end
