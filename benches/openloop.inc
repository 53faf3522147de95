* both op-amps of the gain stage open at DC, on the channel's bias and with their phase-1 and hold
* loads; the open-loop decks run it, and the including deck sets rdc and cinj

.include bridge.inc

* the bias converges at full supply only with a path to ground on every node, 0.3 pA at 3 V
.option rshunt=1e13

* every source has its DC level for the operating point and a 20 us ramp for the power-up deck
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 20u {vddd})
vcode vcode 0 dc {vddd} pwl(0 0 20u {vddd})

* bias and DAC as in the channel, the DAC at code 128 into the bridge
xbias vdd 0 ib_amp ib_sh ib_dac vmm vbr bias
xdac vdd 0 vddd ib_dac 0 0 0 0 0 0 0 vcode bp bn dac
xbridge bp bn 0 bridge dr=0

* Each loop is closed at DC by rdc from the output to the inverting input, so the output rests at
* vmm as in the channel, and the test signal enters that input through cinj.
vinj inj 0 dc 0 ac 1

* amplifier, loaded as in phase 1 by Ca (7 units) and the sample-and-hold's Csh
xamp vdd 0 vmm amp_inn amp_out ib_amp ota
rdc_amp amp_out amp_inn {rdc}
cinj_amp amp_inn inj {cinj}
xca0 amp_out 0 cap_cmim w=31.5u l=31.5u
xca1 amp_out 0 cap_cmim w=31.5u l=31.5u
xca2 amp_out 0 cap_cmim w=31.5u l=31.5u
xca3 amp_out 0 cap_cmim w=31.5u l=31.5u
xca4 amp_out 0 cap_cmim w=31.5u l=31.5u
xca5 amp_out 0 cap_cmim w=31.5u l=31.5u
xca6 amp_out 0 cap_cmim w=31.5u l=31.5u
xcsh_amp amp_out 0 cap_cmim w=51.5u l=51.5u

* sample-and-hold op-amp, loaded as in hold by the ADC and Csh
xsh vdd 0 vmm sh_inn sh_out ib_sh ota
rdc_sh sh_out sh_inn {rdc}
cinj_sh sh_inn inj {cinj}
xcsh_sh sh_out 0 cap_cmim w=51.5u l=51.5u
cadc sh_out 0 5p
