current_design band_search

# CLOCKS
set ref_period 8.0
# 7.2 GHz / 32 is 4.44 ns
set div_period 4.4

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_uncertainty 0.10 [all_clocks]

# The two clocks are asynchronous. The window and done synchronisers are the only crossings; the
# count bus into clk_ref is read only after the synchronised done, when it has stopped.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

# PORTS
# 20% of clk_ref outside the block, on both ends
set io_delay [expr {0.2 * $ref_period}]
set inputs [get_ports {rst_n start band_check target[*] half_step[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref clk_div}]
set_load 0.010 $outputs
set_input_delay $io_delay -clock clk_ref $inputs
set_output_delay $io_delay -clock clk_ref $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
