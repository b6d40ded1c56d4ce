current_design savwake_logic

# OpenSTA keeps times in float32, so at the 1 ms period every slack is a multiple of about
# 58 ps and the 5% derate of a hold path is below one step. Hold is timed at 1 us instead,
# with the port delays scaled by the same factor.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [get_ports {rst_n dout wake_word[*] max_errors[*]}]
set requests [get_ports {recal wake_clr}]
set outputs [get_ports {g1[*] g2[*] ref_sel cal_done overload track acquire wake}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $inputs $requests]
set_load 0.01 $outputs

set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# asynchronous requests, as in the setup constraints
set_false_path -from $requests

set_output_delay -clock clk -max 50.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
