# null_search on the 2 kHz sample clock, times in ns
current_design null_search

# Phase 1 while clk is high, from the rising edge
set clk_period 500000
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# Every input comes as in the channel bench, with 10 ns edges through 1 kOhm. We give the edge alone,
# because set_drive would replace it with the 1 kOhm's own few ps.
set_input_transition 10 [all_inputs]

# The ADC latches cmp 200 us into phase 2, so it changes 450 us after the rising edge and 50 us before the next
set_input_delay -clock clk -min 450000 [get_ports cmp]
set_input_delay -clock clk -max 450000 [get_ports cmp]

# start leaves a register of the controller on the same rising edge. It gets the 1 us that our own outputs
# get, and no delay at all for hold.
set_input_delay -clock clk -min 0 [get_ports start]
set_input_delay -clock clk -max 1000 [get_ports start]

# rst_n only clears the two synchroniser stages, which release on clk, so no path from it is timed.
# The input delay only keeps check_setup from listing the port as unclocked.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The amplifier settles during phase 1, so the code must reach the DAC's level shifters within 1 us of the rising edge
set outputs [get_ports {code[*] busy done range_err}]
set_output_delay -clock clk -max [expr {$clk_period - 1000}] $outputs
set_output_delay -clock clk -min 0 $outputs

# inverter of a level shifter and its wire
set_load 0.01 $outputs

# 5% derate on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
