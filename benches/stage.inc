* the held gain stage with its bias and DAC, both op-amps opened for injection; the loop and noise
* benches run it

.include bridge.inc

* the bias converges at full supply only with a path to ground on every node, 0.3 pA at 3 V
.option rshunt=1e13

* Every source has its DC level for the operating point and a 20 us ramp from zero for the
* power-up deck (stage_powerup.sp), which runs the same circuit.
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})

* The switches are held in one state by quiet sources: state 0 is phase 2 (amplifier reset,
* sample-and-hold holding), 1 is R (amplifier out of reset with C1 on vbr, sample-and-hold reset)
* and 2 is S (C1 on the bridge, Cf from s_inn to s_out).
.param state=0
vp1a p1a 0 dc {state > 0.5 ? vdd : 0} pwl(0 0 20u {state > 0.5 ? vdd : 0})
vp1ab p1a_b 0 dc {state > 0.5 ? 0 : vdd} pwl(0 0 20u {state > 0.5 ? 0 : vdd})
vp1d p1d 0 dc {state > 0.5 ? vdd : 0} pwl(0 0 20u {state > 0.5 ? vdd : 0})
vp1db p1d_b 0 dc {state > 0.5 ? 0 : vdd} pwl(0 0 20u {state > 0.5 ? 0 : vdd})
vp2a p2a 0 dc {state > 0.5 ? 0 : vdd} pwl(0 0 20u {state > 0.5 ? 0 : vdd})
vp2ab p2a_b 0 dc {state > 0.5 ? vdd : 0} pwl(0 0 20u {state > 0.5 ? vdd : 0})
vp2d p2d 0 dc {state > 0.5 ? 0 : vdd} pwl(0 0 20u {state > 0.5 ? 0 : vdd})
vp2db p2d_b 0 dc {state > 0.5 ? vdd : 0} pwl(0 0 20u {state > 0.5 ? vdd : 0})
vra ra 0 dc {abs(state - 1) < 0.5 ? vdd : 0} pwl(0 0 20u {abs(state - 1) < 0.5 ? vdd : 0})
vrd rd 0 dc {abs(state - 1) < 0.5 ? vdd : 0} pwl(0 0 20u {abs(state - 1) < 0.5 ? vdd : 0})
vpr pr 0 dc {state > 1.5 ? 0 : vdd} pwl(0 0 20u {state > 1.5 ? 0 : vdd})
vps ps 0 dc {state > 1.5 ? vdd : 0} pwl(0 0 20u {state > 1.5 ? vdd : 0})
vph ph 0 dc {abs(state - 1) < 0.5 ? 0 : vdd} pwl(0 0 20u {abs(state - 1) < 0.5 ? 0 : vdd})
vphb ph_b 0 dc {abs(state - 1) < 0.5 ? vdd : 0} pwl(0 0 20u {abs(state - 1) < 0.5 ? vdd : 0})

xbias vdd 0 ib_amp ib_sh ib_dac ib_ph vmm vbr bias
vddd vddd 0 dc {vddd} pwl(0 0 20u {vddd})
vcode vcode 0 dc {vddd} pwl(0 0 20u {vddd})
xdac vdd 0 vddd ib_dac 0 0 0 0 0 0 0 vcode bp bn dac
xbridge bp bn 0 bridge dr=0
xcore vdd 0 vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b ra rd pr ps ph ph_b
+ a_inp a_inn a_out s_inp s_inn vout gain_core
cadc vout 0 5p

* the phase generator's timer current, sunk by the bias as in the channel
xib_ph ib_ph ib_ph vdd vdd sg13_hv_pmos w=2u l=2u ng=1

* Each op-amp drives its load through a series source and a shunt current source for the
* injections. The series source runs from the load (+) to the driver (-) and the current source
* feeds the load, which is the orientation that the Middlebrook lines assume.
xamp vdd 0 a_inp a_inn a_drv ib_amp ota
vz_amp a_out a_drv dc 0 ac 0
iz_amp 0 a_out dc 0 ac 0
xsh vdd 0 s_inp s_inn s_drv ib_sh ota_sh
vz_sh vout s_drv dc 0 ac 0
iz_sh 0 vout dc 0 ac 0

* Nodes that float in some state get a DC path through 1 PH, which sets the operating point that
* the switched circuit reaches. Its resonance with C1 lies near a millihertz, far under every
* frequency that the benches read, where a 1 GH path rang with C1 near 1 Hz.
ldc_ainn a_inn a_out 1e15
ldc_ainp a_inp vmm 1e15
ldc_sinn s_inn vout 1e15
ldc_sinp s_inp vmm 1e15
