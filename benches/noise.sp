noise: input-referred noise per held sample, an estimate from .noise in the two phases

.include bridge.inc

* the bias converges at full supply only with a path to ground on every node, 0.3 pA at 3 V
.option rshunt=1e13

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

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
vcode vcode 0 {vddd}
xdac vdd 0 vddd ib_dac 0 0 0 0 0 0 0 vcode bp bn dac
xbridge bp bn 0 bridge dr=0
ibridge 0 bp dc 0 ac 1u
xcore vdd 0 vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b a_inp a_inn a_out s_inp s_inn vout gain_core
xamp vdd 0 a_inp a_inn a_out ib_amp ota
xsh vdd 0 s_inp s_inn vout ib_sh ota
cadc vout 0 5p

* Nodes that float in one phase get a DC path through 1 GH, which sets the operating point
* that the switched circuit reaches and is open above a few hertz. A resistor would need to be
* so large that switch leakage would move the operating point by volts.
ldc_ainn a_inn a_out 1g
ldc_ainp a_inp vmm 1g
ldc_sinn s_inn vout 1g
ldc_sinp s_inp vmm 1g

* Charge frozen on the floating inputs, as a voltage: on the amplifier's inputs when sw3 and sw3'
* open (C1 holds 70 of the 71 units), on the sample-and-hold's inputs when sw7 and sw7' open.
bq_amp q_amp 0 v=v(a_inn) - 70/71*v(xcore.c1_bot) - 1/71*v(xcore.c2_bot)
+ - v(a_inp) + 70/71*v(xcore.c1d_bot) + 1/71*v(xcore.c2d_bot)
bq_sh q_sh 0 v=v(xcore.csh_bot) - v(s_inn) + v(s_inp) - v(xcore.cshd_bot)

.control
* phase 2: charge on the amplifier's inputs, and the held output as the ADC sees it
noise v(q_amp) ibridge dec 20 1k 1g
noise v(vout,vmm) ibridge dec 20 1k 1g

* phase 1: charge on the sample-and-hold's inputs
alterparam phase1=1
reset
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
print vn_uv
.endc
.end
