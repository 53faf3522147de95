noise: input-referred noise per held sample, an estimate from .noise in the two phases

.include stage.inc

* The operating point starts from the end of the power-up deck (stage_powerup.sp), which
* scripts/powered.py turns into nodesets. From zero, ngspice's stepping landed an earlier form of
* this deck at ss and 70 C in a state that is not the circuit's, or failed there (design note
* "Noise bench: the operating point at ss and 70 C").
.include stage_nodeset.inc

* the noise input: 1 uA into the bridge's positive node, 2.5 mV across the bridge's 2.5 kOhm
ibridge 0 bp dc 0 ac 1u

* Charge frozen on the floating inputs, as a voltage: on the amplifier's inputs when sw3 and sw3'
* open (C1 holds 70 of the 71 units), on the sample-and-hold's inputs when sw7 and sw7' open.
bq_amp q_amp 0 v=v(a_inn) - 70/71*v(xcore.c1_bot) - 1/71*v(xcore.c2_bot)
+ - v(a_inp) + 70/71*v(xcore.c1d_bot) + 1/71*v(xcore.c2d_bot)
bq_sh q_sh 0 v=v(xcore.csh_bot) - v(s_inn) + v(s_inp) - v(xcore.cshd_bot)

.control
* Noise is only worth reading around the switched circuit's own operating point. Where the
* operating point lands elsewhere, the bench prints no figure, so the row fails rather than
* report a broken circuit.
set op_bad = 0
.endc
.include stage_op.inc
.control
* phase 2: charge on the amplifier's inputs, and the held output as the ADC sees it
noise v(q_amp) ibridge dec 20 1k 1g
noise v(vout,vmm) ibridge dec 20 1k 1g

* phase 1: charge on the sample-and-hold's inputs
alterparam phase1=1
reset
.endc
.include stage_op.inc
.control
noise v(q_sh) ibridge dec 20 1k 1g
ac lin 1 100 100
let gain_ac = mag(v(a_out))/mag(v(bp)-v(bn))
let e_reset = noise2.onoise_total
let e_hold = noise4.onoise_total
let e_sample = noise6.onoise_total

* charge frozen on the amplifier's inputs reaches vout as (C1 + C2)/C2, the rest through the gain
let vn_reset_uv = e_reset*(1 + 1/gain_ac)*1e6
let vn_sample_uv = e_sample/gain_ac*1e6
let vn_hold_uv = e_hold/gain_ac*1e6
let vn_uv = sqrt(vn_reset_uv^2 + vn_sample_uv^2 + vn_hold_uv^2)
print gain_ac vn_reset_uv vn_sample_uv vn_hold_uv
echo op_bad = $op_bad
if $op_bad eq 0
  print vn_uv
end
.endc
.end
