noise: input-referred noise per held sample, an estimate from .noise in the three switch states

.include stage.inc

* The operating point starts from the end of the power-up deck (stage_powerup.sp), which
* scripts/noise.py turns into nodesets. From zero, ngspice's stepping landed an earlier form of
* this deck at ss and 70 C in a state that is not the circuit's, or failed there (design note
* "Noise bench: the operating point at ss and 70 C").
.include stage_nodeset.inc

* the noise input: 1 uA into the bridge's positive node, 2.5 mV across the bridge's 2.5 kOhm
ibridge 0 bp dc 0 ac 1u
* a test current into the sample-and-hold's floating input, for the gain of its frozen charge
isinp 0 s_inp dc 0 ac 0

* Charge frozen on the sample-and-hold's inputs when sw7 and sw7' open, as a voltage: Csh and Cf
* are equal, so each bottom plate counts half.
bq_sh q_sh 0 v=v(s_inn) - 0.5*v(xcore.csh_bot) - 0.5*v(xcore.cf_bot)
+ - v(s_inp) + 0.5*v(xcore.cshd_bot) + 0.5*v(xcore.cfd_bot)

.control
* Noise is only worth reading around the switched circuit's own operating point. Where the
* operating point lands elsewhere, the bench prints no figure, so the row fails rather than
* report a broken circuit.
set op_bad = 0
set wr_singlescale
.endc

* phase 2: the held output as the ADC sees it
.include stage_op.inc
.control
noise v(vout,vmm) ibridge dec 20 1 1g

* R: the charge on the sample-and-hold's inputs while its reset switches are closed, frozen when
* they open, with every device's part, so that scripts/noise.py can leave out the amplifier's
alterparam state=1
reset
.endc
.include stage_op.inc
.control
noise v(q_sh) ibridge dec 20 1 1g 1
setplot noise3
set wr_vecnames
wrdata noise_frozen.txt all
unset wr_vecnames

* S: the amplifier's output, which the sample-and-hold takes twice; scripts/noise.py weights
* its spectrum by the time between the two samples
alterparam state=2
reset
.endc
.include stage_op.inc
.control
noise v(a_out) ibridge dec 20 1 1g
wrdata noise_amplifier.txt noise5.onoise_spectrum

* gains in S: bridge to a_out and to vout, and the frozen input difference to vout
echo op_bad = $op_bad
ac lin 1 100 100
let gain_amp = mag(v(a_out))/mag(v(bp)-v(bn))
let gain_channel = mag(v(vout)-v(vmm))/mag(v(bp)-v(bn))
if $op_bad eq 0
  print gain_amp gain_channel
end
alter ibridge ac=0
alter isinp ac=1n
ac lin 1 1k 1k
let sh_noise_gain = mag(v(vout)-v(vmm))/mag(v(s_inp)-v(vmm))
let vn_hold_out_uv = noise2.onoise_total*1e6
if $op_bad eq 0
  print sh_noise_gain vn_hold_out_uv
end
.endc
.end
