cosim_smoke: one null_search run through d_cosim against a behavioural DAC and comparator
* Run from a folder that holds null_search.vvp (see benches/null_search_cosim.inc).
* The threshold is 77.3 codes. The fine walk dithers between codes 77 and 78, and the rounded
* average of its window is 78, with done and no range_err.
* rst_n falls after time zero, because the logic sees no reset edge at time zero and would
* start with every register unknown.

.include ../../benches/null_search_cosim.inc

.param vlogic=1.2 target=77.3 period=500u

vddd vddd 0 {vlogic}

* clock and control through 1 kOhm with 10 ns edges, phase 2 first
vclk clk_s 0 pulse(0 {vlogic} {period/2} 10n 10n {period/2-10n} {period})
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 {vlogic} 10u {vlogic} 10.01u 0 100u 0 100.01u {vlogic})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 600u 0 600.01u {vlogic})
rstart start_s start 1k

xlogic vddd 0 clk rst_n start cmp d0 d1 d2 d3 d4 d5 d6 d7 busy done range_err null_search_a

* Behavioural DAC and gain stage. vout falls 1.5 mV a code and crosses vmm at the target.
bvout vout 0 v=0.6 + 1.5m*(target - (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3)
+ + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/vlogic)

* The ADC decides vout > vmm and latches it in the middle of phase 2.
vstrobe strobe 0 pulse(0 {vlogic} {period/4} 10n 10n 1u {period})
aread [%vd(vout vmm) %v(strobe)] [above strobe_d] read_bridge
.model read_bridge adc_bridge in_low=0 in_high=0
vvmm vmm 0 0.6
alatch above strobe_d NULL NULL cmp_q NULL latch
.model latch d_dff
adrive [cmp_q] [cmp_u] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
bcmp cmp_s 0 v=vlogic*v(cmp_u)
rcmp cmp_s cmp 1k

.tran 1u 16m

.control
run
meas tran t_busy when v(busy)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let nibble_low = (v(d0) gt 0.6) + 2*(v(d1) gt 0.6) + 4*(v(d2) gt 0.6) + 8*(v(d3) gt 0.6)
let nibble_high = (v(d4) gt 0.6) + 2*(v(d5) gt 0.6) + 4*(v(d6) gt 0.6) + 8*(v(d7) gt 0.6)
let bits = nibble_low + 16*nibble_high
meas tran idle_bits find bits at=500u
let idle_code = idle_bits
let last = length(time) - 1
let final_code = bits[last]
let done_bit = v(done)[last] gt 0.6
let range_bit = v(range_err)[last] gt 0.6
let periods = floor((t_done - t_busy) / 500u + 0.5)
echo "idle_code = $&idle_code"
echo "final_code = $&final_code"
echo "done = $&done_bit"
echo "range_err = $&range_bit"
echo "periods = $&periods"
.endc

.end
