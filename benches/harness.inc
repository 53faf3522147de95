* surroundings of the whole channel in its transient benches: supplies, clock, the ADC's
* strobe and a DAC held at code 128

* power-up from zero, so the run starts as a chip does and needs no operating point
vdd vdd 0 pwl(0 0 20u {vdd})
vddd vddd 0 pwl(0 0 20u {vddd})

* Clock through 1 kOhm and 0.5 pF of line, phase 1 while high; the ADC decides 200 us into each
* phase 2. Without the line's capacitance the source's sharp corners reached the input buffer's
* gates, and ngspice's step collapsed 3 ns into a third of the rising edges (design note "Channel
* runs: ngspice stops at the first clock edge").
vclk clk_src 0 pulse(0 {vddd} 250u 10n 10n {250u-10n} 500u)
rclk clk_src clk 1k
xw_clk clk 0 cparasitic c=500f
vstrobe strobe 0 pulse(0 {vddd} 200u 10n 10n 10u 500u)

* code 128
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
vd7 d7_src 0 {vddd}
rd7 d7_src d7 1k
