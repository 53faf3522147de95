* the held gain stage with its bias and DAC, both op-amps opened for injection; the loop and noise
* benches run it

.include bridge.inc

* the bias converges at full supply only with a path to ground on every node, 0.3 pA at 3 V
.option rshunt=1e13

* Every source has its DC level for the operating point and a 20 us ramp from zero for the
* power-up deck (stage_powerup.sp), which runs the same circuit.
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})

* the switches held in one phase by quiet sources; phase1 = 1 moves them to phase 1
.param phase1=0
vp1a p1a 0 dc {vdd*phase1} pwl(0 0 20u {vdd*phase1})
vp1ab p1a_b 0 dc {vdd*(1-phase1)} pwl(0 0 20u {vdd*(1-phase1)})
vp1d p1d 0 dc {vdd*phase1} pwl(0 0 20u {vdd*phase1})
vp1db p1d_b 0 dc {vdd*(1-phase1)} pwl(0 0 20u {vdd*(1-phase1)})
vp2a p2a 0 dc {vdd*(1-phase1)} pwl(0 0 20u {vdd*(1-phase1)})
vp2ab p2a_b 0 dc {vdd*phase1} pwl(0 0 20u {vdd*phase1})
vp2d p2d 0 dc {vdd*(1-phase1)} pwl(0 0 20u {vdd*(1-phase1)})
vp2db p2d_b 0 dc {vdd*phase1} pwl(0 0 20u {vdd*phase1})

xbias vdd 0 ib_amp ib_sh ib_dac vmm vbr bias
vddd vddd 0 dc {vddd} pwl(0 0 20u {vddd})
vcode vcode 0 dc {vddd} pwl(0 0 20u {vddd})
xdac vdd 0 vddd ib_dac 0 0 0 0 0 0 0 vcode bp bn dac
xbridge bp bn 0 bridge dr=0
xcore vdd 0 vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b a_inp a_inn a_out s_inp s_inn vout gain_core
cadc vout 0 5p

* Each op-amp drives its load through a series source and a shunt current source for the
* injections. The series source runs from the load (+) to the driver (-) and the current source
* feeds the load, which is the orientation that the Middlebrook lines assume.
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
