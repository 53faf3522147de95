decoupling: C-V of the pmos decoupling on vmm and vbr in the bias block

* vmm and vbr are forced by sources that carry the AC test signal, one node at a time; the
* capacitance is the imaginary part of the source current at 10 kHz, so the dividers' conductance
* drops out. The sweeps cover 0.3 to 0.5 of vdd for vmm and 0 to 0.25 of vdd for vbr.
.option rshunt=1e13
vdd vdd 0 {vdd}
xbias vdd 0 ib_amp ib_sh ib_dac ib_ph vmm vbr bias
xload_amp ib_amp ib_amp vdd vdd sg13_hv_pmos w=2u l=1.7u
xload_sh ib_sh ib_sh vdd vdd sg13_hv_pmos w=2u l=1.7u
xload_dac ib_dac ib_dac vdd vdd sg13_hv_pmos w=1u l=8u
xload_ph ib_ph ib_ph vdd vdd sg13_hv_pmos w=1u l=4u
vvmm vmm 0 dc {0.4*vdd} ac 0
vvbr vbr 0 dc {vdd/12} ac 0

.control
* every vector lives in the const plot, so that each ac analysis sees it
op
let supply = v(vdd)
setplot const
let vsupply = op1.supply
let c_vmm_low_pf = 1e6
let c_vmm_high_pf = 0
let c_vbr_low_pf = 1e6
let c_vbr_high_pf = 0
let c_vmm_pf = 0
let c_vbr_pf = 0
let c_pf = 0
let level = 0
let step = 0

* vmm
alter vvmm acmag = 1
while step < 11
  let const.level = vsupply*(0.3 + 0.02*step)
  alter vvmm dc = $&level
  ac lin 1 10k 10k
  let const.c_pf = -imag(i(vvmm))/(2*pi*10k)*1e12
  echo cv_vmm $&level $&c_pf
  if c_pf < c_vmm_low_pf
    let const.c_vmm_low_pf = c_pf
  end
  if c_pf > c_vmm_high_pf
    let const.c_vmm_high_pf = c_pf
  end
  if step = 5
    let const.c_vmm_pf = c_pf
  end
  let const.step = step + 1
end
let const.level = 0.4*vsupply
alter vvmm dc = $&level
alter vvmm acmag = 0

* vbr
alter vvbr acmag = 1
let const.step = 0
while step < 11
  let const.level = vsupply*0.025*step
  alter vvbr dc = $&level
  ac lin 1 10k 10k
  let const.c_pf = -imag(i(vvbr))/(2*pi*10k)*1e12
  echo cv_vbr $&level $&c_pf
  if c_pf < c_vbr_low_pf
    let const.c_vbr_low_pf = c_pf
  end
  if c_pf > c_vbr_high_pf
    let const.c_vbr_high_pf = c_pf
  end
  let const.step = step + 1
end
let const.level = vsupply/12
alter vvbr dc = $&level
ac lin 1 10k 10k
let const.c_vbr_pf = -imag(i(vvbr))/(2*pi*10k)*1e12

print c_vmm_pf c_vmm_low_pf c_vmm_high_pf c_vbr_pf c_vbr_low_pf c_vbr_high_pf
.endc
.end
