* alpine_gauge: one strain-gauge readout channel
.subckt alpine_gauge vdd vss vddd bp bn clk d0 d1 d2 d3 d4 d5 d6 d7 vout vmm
xbias vdd vss ib_amp ib_sh ib_dac ib_ph vmm vbr bias
xdac vdd vss vddd ib_dac d0 d1 d2 d3 d4 d5 d6 d7 bp bn dac
xphases vdd vss vddd clk ib_ph p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b ra rd pr ps ph ph_b phases
xgain vdd vss vmm vbr bp bn ib_amp ib_sh p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b ra rd pr ps ph ph_b
+ vout gain_stage

* estimated wire loads of the longer runs: bridge inputs, references and phase lines
xw_bp bp vss cparasitic c=100f
xw_bn bn vss cparasitic c=100f
xw_vmm vmm vss cparasitic c=100f
xw_vbr vbr vss cparasitic c=100f
xw_p1a p1a vss cparasitic c=50f
xw_p1d p1d vss cparasitic c=50f
xw_p2a p2a vss cparasitic c=50f
xw_p2d p2d vss cparasitic c=50f
xw_p1ab p1a_b vss cparasitic c=50f
xw_p1db p1d_b vss cparasitic c=50f
xw_p2ab p2a_b vss cparasitic c=50f
xw_p2db p2d_b vss cparasitic c=50f
xw_ra ra vss cparasitic c=50f
xw_rd rd vss cparasitic c=50f
xw_pr pr vss cparasitic c=50f
xw_ps ps vss cparasitic c=50f
xw_ph ph vss cparasitic c=50f
xw_phb ph_b vss cparasitic c=50f
.ends
