phases: t_R, S, non-overlap and advance of the switch phases

* power-up from zero, so the run starts as a chip does and needs no operating point
.option rshunt=1e13
vdd vdd 0 pwl(0 0 20u {vdd})
vddd vddd 0 pwl(0 0 20u {vddd})
vclk clk_src 0 pulse(0 {vddd} 100u 10n 10n {250u-10n} 500u)
rclk clk_src clk 1k
* the clock line, as in the channel benches
xw_clk clk 0 cparasitic c=500f

* the bias block sinks the timer's current and gives the gain stage its levels; its op-amp
* sinks see the diodes of the op-amps
xbias vdd 0 ib_amp ib_sh ib_dac ib_ph vmm vbr bias
xload_amp ib_amp ib_amp vdd vdd sg13_hv_pmos w=2u l=1.7u
xload_sh ib_sh ib_sh vdd vdd sg13_hv_pmos w=2u l=1.7u
xload_dac ib_dac ib_dac vdd vdd sg13_hv_pmos w=1u l=8u

vp_phases vdd vdd_phases 0
xphases vdd_phases 0 vddd clk ib_ph p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b ra rd pr ps ph ph_b phases

* next stage: the switches of the gain stage, with the op-amp nodes on vmm and the bridge on vbr.
* With ideal sources in place of the bias block's levels ngspice stopped on 'timestep too small'
* in about half of the runs, at clk edges and at the end of R (design note "Phase generator bench:
* ideal levels on the core's capacitors stop ngspice").
xcore vdd 0 vmm vbr vbr vbr p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b ra rd pr ps ph ph_b
+ vmm vmm vmm vmm vmm vmm gain_core

* A maximum step of 0.1 us gives every figure of a 20 ns step to 0.04 ns and 0.005 us at tt and
* ss_cold in a quarter of the time, and a 0.5 us step scattered t_R (design note "Phase generator
* bench: ideal levels on the core's capacitors stop ngspice").
.tran 20n 1.2m 0 0.1u uic
.save v(clk) v(p1a) v(p1d) v(p2a) v(p2d) v(ra) v(rd) v(pr) v(ps) v(ph) v(ph_b) i(vp_phases)

* second period: clk rises at 600 us, R ends near 672 us, clk falls at 850 us
* an advanced phase counts once it is down at 10% of vdd, a delayed one from where it leaves 90%

* p1 and p2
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

* t_R from clk at the pin to ra, and S from ps to p1a
.meas tran clk_rise when v(clk)={0.5*vddd} rise=1 td=550u
.meas tran ra_fall50 when v(ra)={0.5*vdd} fall=1 td=550u
.meas tran ps_rise50 when v(ps)={0.5*vdd} rise=1 td=550u
.meas tran p1a_fall50 when v(p1a)={0.5*vdd} fall=1 td=800u
.meas tran tr_us param='(ra_fall50 - clk_rise)*1e6'
.meas tran s_us param='(p1a_fall50 - ps_rise50)*1e6'

* the clk rise: ph falls, then rd rises
.meas tran ph_fall when v(ph)={0.1*vdd} fall=1 td=550u
.meas tran rd_rise when v(rd)={0.1*vdd} rise=1 td=550u
.meas tran gap_ph_rd_ns param='(rd_rise - ph_fall)*1e9'

* the end of R: ra falls, rd and pr follow, then ph and ps rise
.meas tran ra_fall when v(ra)={0.1*vdd} fall=1 td=610u
.meas tran rd_fall90 when v(rd)={0.9*vdd} fall=1 td=610u
.meas tran pr_fall90 when v(pr)={0.9*vdd} fall=1 td=610u
.meas tran rd_fall when v(rd)={0.1*vdd} fall=1 td=610u
.meas tran pr_fall when v(pr)={0.1*vdd} fall=1 td=610u
.meas tran ph_rise when v(ph)={0.1*vdd} rise=1 td=610u
.meas tran ps_rise when v(ps)={0.1*vdd} rise=1 td=610u
.meas tran adv_ra_rd_ns param='(rd_fall90 - ra_fall)*1e9'
.meas tran adv_ra_pr_ns param='(pr_fall90 - ra_fall)*1e9'
.meas tran gap_rd_ph_ns param='(ph_rise - rd_fall)*1e9'
.meas tran gap_pr_ps_ns param='(ps_rise - pr_fall)*1e9'

* the clk fall: p1a falls, ps follows, then pr rises
.meas tran ps_fall90 when v(ps)={0.9*vdd} fall=1 td=800u
.meas tran ps_fall when v(ps)={0.1*vdd} fall=1 td=800u
.meas tran pr_rise when v(pr)={0.1*vdd} rise=1 td=800u
.meas tran adv_p1a_ps_ns param='(ps_fall90 - p1a_fall)*1e9'
.meas tran gap_ps_pr_ns param='(pr_rise - ps_fall)*1e9'

.meas tran gap_split_ns param='min(min(gap_ph_rd_ns, gap_rd_ph_ns), min(gap_pr_ps_ns, gap_ps_pr_ns))'
.meas tran advance_split_ns param='min(min(adv_ra_rd_ns, adv_ra_pr_ns), adv_p1a_ps_ns)'

* ph holds from S through phase 2, and pr from phase 2 through the next R: their lowest level
* as a fraction of vdd, from 700 us (past the end of R at every corner) to the next clk rise, and
* from 860 us past that rise to 1150 us (before the next end of R)
.meas tran ph_low min v(ph) from=700u to=1099u
.meas tran pr_low min v(pr) from=860u to=1150u
.meas tran ph_hold param='ph_low/vdd'
.meas tran pr_hold param='pr_low/vdd'

* the block's own supply current over a period, and while nothing switches in S
.meas tran i_period avg i(vp_phases) from=600u to=1100u
.meas tran i_idle avg i(vp_phases) from=760u to=840u
.meas tran idd_ua param='i_period*1e6'
.meas tran idd_idle_ua param='i_idle*1e6'
.end
