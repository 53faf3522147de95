* bias start-up after supply ramps of 1 us and 1 ms, loaded as in the channel
* ib_ph feeds the two stacked pmos diodes of the phase generator's reference, as four units each.
* ib_dac feeds a diode in place of the DAC: with the DAC's series stacks the kit's MOS model stops
* these ramps with 'timestep too small' (see the design failure note on the DAC at start-up).
.option rshunt=1e13

* fast ramp
vdd_f vdd_f 0 pwl(0 0 1u {vdd})
xbias_f vdd_f 0 ib_amp_f ib_sh_f ib_dac_f ib_ph_f vmm_f vbr_f bias
vprobe_amp_f load_amp_f ib_amp_f 0
vprobe_sh_f load_sh_f ib_sh_f 0
vprobe_dac_f ib_f ib_dac_f 0
vprobe_ph_f load_ph_f ib_ph_f 0
xload_amp_f load_amp_f load_amp_f vdd_f vdd_f sg13_hv_pmos w=2u l=1.7u
xload_sh_f load_sh_f load_sh_f vdd_f vdd_f sg13_hv_pmos w=2u l=1.7u
xload_dac_f ib_f ib_f vdd_f vdd_f sg13_hv_pmos w=1u l=8u
xload_ph_f ph_f ph_f vdd_f vdd_f sg13_hv_pmos w=1u l=4u m=4
xload_phc_f load_ph_f load_ph_f ph_f vdd_f sg13_hv_pmos w=1u l=1u m=4

* slow ramp
vdd_s vdd_s 0 pwl(0 0 1m {vdd})
xbias_s vdd_s 0 ib_amp_s ib_sh_s ib_dac_s ib_ph_s vmm_s vbr_s bias
vprobe_amp_s load_amp_s ib_amp_s 0
vprobe_sh_s load_sh_s ib_sh_s 0
vprobe_dac_s ib_s ib_dac_s 0
vprobe_ph_s load_ph_s ib_ph_s 0
xload_amp_s load_amp_s load_amp_s vdd_s vdd_s sg13_hv_pmos w=2u l=1.7u
xload_sh_s load_sh_s load_sh_s vdd_s vdd_s sg13_hv_pmos w=2u l=1.7u
xload_dac_s ib_s ib_s vdd_s vdd_s sg13_hv_pmos w=1u l=8u
xload_ph_s ph_s ph_s vdd_s vdd_s sg13_hv_pmos w=1u l=4u m=4
xload_phc_s load_ph_s load_ph_s ph_s vdd_s sg13_hv_pmos w=1u l=1u m=4

.save v(vdd_f) v(vdd_s) i(vprobe_amp_f) i(vprobe_sh_f) i(vprobe_dac_f) i(vprobe_ph_f) i(vprobe_amp_s) i(vprobe_sh_s) i(vprobe_dac_s) i(vprobe_ph_s) v(vmm_s) v(vbr_s)
.control
tran 0.5u 1100u 0 0.5u
let t_start = 0
foreach ramp f s
  meas tran vfinal find v(vdd_$ramp) at=1100u
  let v90 = 0.9*vfinal
  meas tran t90 when v(vdd_$ramp)=$&v90 rise=1
  foreach load amp sh dac ph
    meas tran ifinal find i(vprobe_{$load}_$ramp) at=1100u
    let i99 = 0.99*ifinal
    meas tran t99 when i(vprobe_{$load}_$ramp)=$&i99 cross=last
    let late = t99 - t90
    if late > t_start
      let t_start = late
    end
  end
end
let t_start_us = t_start*1e6
print t_start_us
meas tran ib_amp_ua find i(vprobe_amp_s) at=1100u
meas tran ib_sh_ua find i(vprobe_sh_s) at=1100u
meas tran ib_dac_ua find i(vprobe_dac_s) at=1100u
meas tran ib_ph_ua find i(vprobe_ph_s) at=1100u
meas tran vmm_v find v(vmm_s) at=1100u
meas tran vbr_v find v(vbr_s) at=1100u
let ib_amp_ua = ib_amp_ua*1e6
let ib_sh_ua = ib_sh_ua*1e6
let ib_dac_ua = ib_dac_ua*1e6
let ib_ph_ua = ib_ph_ua*1e6
print ib_amp_ua ib_sh_ua ib_dac_ua ib_ph_ua
.endc
.end
