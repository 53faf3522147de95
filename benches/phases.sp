phases: non-overlap and advance of the switch phases

* power-up from zero, so the run starts as a chip does and needs no operating point
vdd vdd 0 pwl(0 0 20u {vdd})
vddd vddd 0 pwl(0 0 20u {vddd})
vclk clk_src 0 pulse(0 {vddd} 100u 10n 10n {250u-10n} 500u)
rclk clk_src clk 1k

xphases vdd 0 vddd clk p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b phases

* next stage: the switches of the gain stage, with quiet levels on its analog ports
vvmm vmm 0 {0.4*vdd}
vvbr vbr 0 0.25
xcore vdd 0 vmm vbr vbr vbr p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b vmm vmm vmm vmm vmm vmm gain_core

.tran 20n 1.2m uic
.save v(clk) v(p1a) v(p1d) v(p2a) v(p2d) v(p1d_b) v(p2d_b)

* second period, clk rising at 600 us and falling at 850 us
* an advanced phase counts once it is down at 10% of vdd, a delayed one from where it leaves 90%
.meas tran p1d_fall when v(p1d)={0.1*vdd} fall=1 td=800u
.meas tran p2d_rise when v(p2d)={0.1*vdd} rise=1 td=800u
.meas tran p2d_fall when v(p2d)={0.1*vdd} fall=1 td=550u
.meas tran p1d_rise when v(p1d)={0.1*vdd} rise=1 td=550u
.meas tran p1a_fall when v(p1a)={0.1*vdd} fall=1 td=800u
.meas tran p2a_fall when v(p2a)={0.1*vdd} fall=1 td=550u
.meas tran p1d_fall90 when v(p1d)={0.9*vdd} fall=1 td=800u
.meas tran p2d_fall90 when v(p2d)={0.9*vdd} fall=1 td=550u
.meas tran gap12_ns param='(p2d_rise - p1d_fall)*1e9'
.meas tran gap21_ns param='(p1d_rise - p2d_fall)*1e9'
.meas tran gap_ns param='min(gap12_ns, gap21_ns)'
.meas tran adv1_ns param='(p1d_fall90 - p1a_fall)*1e9'
.meas tran adv2_ns param='(p2d_fall90 - p2a_fall)*1e9'
.meas tran advance_ns param='min(adv1_ns, adv2_ns)'
.end
