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
xbias vdd 0 ib_amp ib_sh ib_dac ib_ph vmm vbr bias
* the phase generator's timer current, sunk by the bias as in the channel
xib_ph ib_ph ib_ph vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xdac vdd 0 vddd ib_dac 0 0 0 0 0 0 0 vcode bp bn dac
xbridge bp bn 0 bridge dr=0

* Each loop is closed at DC by rdc from the output to the inverting input, so the output rests at
* vmm as in the channel, and the test signal enters that input through cinj.
vinj inj 0 dc 0 ac 1

* amplifier, loaded as in phase 1 by the sample-and-hold's Csh (6 units of 0.5 pF)
xamp vdd 0 vmm amp_inn amp_out ib_amp ota
rdc_amp amp_out amp_inn {rdc}
cinj_amp amp_inn inj {cinj}
xcsh_amp0 amp_out 0 cap_cmim w=18.2u l=18.2u
xcsh_amp1 amp_out 0 cap_cmim w=18.2u l=18.2u
xcsh_amp2 amp_out 0 cap_cmim w=18.2u l=18.2u
xcsh_amp3 amp_out 0 cap_cmim w=18.2u l=18.2u
xcsh_amp4 amp_out 0 cap_cmim w=18.2u l=18.2u
xcsh_amp5 amp_out 0 cap_cmim w=18.2u l=18.2u

* sample-and-hold op-amp, loaded as in hold by the ADC and Cf (6 units of 0.5 pF)
xsh vdd 0 vmm sh_inn sh_out ib_sh ota_sh
rdc_sh sh_out sh_inn {rdc}
cinj_sh sh_inn inj {cinj}
xcf_sh0 sh_out 0 cap_cmim w=18.2u l=18.2u
xcf_sh1 sh_out 0 cap_cmim w=18.2u l=18.2u
xcf_sh2 sh_out 0 cap_cmim w=18.2u l=18.2u
xcf_sh3 sh_out 0 cap_cmim w=18.2u l=18.2u
xcf_sh4 sh_out 0 cap_cmim w=18.2u l=18.2u
xcf_sh5 sh_out 0 cap_cmim w=18.2u l=18.2u
cadc sh_out 0 5p
