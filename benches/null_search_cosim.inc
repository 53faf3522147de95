* null_search in Icarus through d_cosim, with analog pins at the vddd level
* ngspice lowers the case of sim_args, so a deck can't name the image by the path of a clone.
* Run ngspice in a folder that holds null_search.vvp, a link to build/rtl/null_search.vvp.
* rst_n must fall after time zero, because the logic never sees a reset that is low from the start.
.subckt null_search_a vddd vss clk rst_n start cmp d0 d1 d2 d3 d4 d5 d6 d7 busy done range_err

* inputs read at half of vddd
ehalf half vss vddd vss 0.5
ain [%vd(clk half) %vd(rst_n half) %vd(start half) %vd(cmp half)]
+ [clk_d rst_n_d start_d cmp_d] null_search_in
.model null_search_in adc_bridge in_low=0 in_high=0

* logic, ports in the order of the module, code MSB first
acore [clk_d rst_n_d start_d cmp_d]
+ [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d busy_d done_d range_err_d] null_search_core
.model null_search_core d_cosim simulation="ivlng" sim_args=["null_search.vvp"]

* outputs as 0 to 1 V with 10 ns edges, scaled to vddd and driven through 1 kOhm
aout [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d busy_d done_d range_err_d]
+ [d7_u d6_u d5_u d4_u d3_u d2_u d1_u d0_u busy_u done_u range_err_u] null_search_out
.model null_search_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10n t_fall=10n

bd0 d0_s vss v=v(vddd,vss)*v(d0_u)
bd1 d1_s vss v=v(vddd,vss)*v(d1_u)
bd2 d2_s vss v=v(vddd,vss)*v(d2_u)
bd3 d3_s vss v=v(vddd,vss)*v(d3_u)
bd4 d4_s vss v=v(vddd,vss)*v(d4_u)
bd5 d5_s vss v=v(vddd,vss)*v(d5_u)
bd6 d6_s vss v=v(vddd,vss)*v(d6_u)
bd7 d7_s vss v=v(vddd,vss)*v(d7_u)
bbusy busy_s vss v=v(vddd,vss)*v(busy_u)
bdone done_s vss v=v(vddd,vss)*v(done_u)
brange range_err_s vss v=v(vddd,vss)*v(range_err_u)

rd0 d0_s d0 1k
rd1 d1_s d1 1k
rd2 d2_s d2 1k
rd3 d3_s d3 1k
rd4 d4_s d4 1k
rd5 d5_s d5 1k
rd6 d6_s d6 1k
rd7 d7_s d7 1k
rbusy busy_s busy 1k
rdone done_s done 1k
rrange range_err_s range_err 1k
.ends null_search_a
