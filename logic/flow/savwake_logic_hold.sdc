current_design savwake_logic

# OpenSTA keeps times in float32, so at the 1 ms period every slack is a multiple of about
# 58 ps and the 5% derate of a hold path is below one step. Hold is timed at 1 us instead,
# with sar_clk and the port delays scaled by the same factor.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set sar_clk_period 30.517578
create_clock -name sar_clk -period $sar_clk_period [get_ports sar_clk]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks sar_clk]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [get_ports {rst_n dout wake_word[*] max_errors[*]}]
set requests [get_ports {recal wake_clr}]
set outputs [get_ports {g1[*] g2[*] ref_sel cal_done overload track acquire wake}]
set sar_inputs [get_ports sar_dout]
set sar_outputs [get_ports {sar_sample sar_bits[*] sar_valid sar_code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $inputs $requests $sar_inputs]
set_load 0.01 [concat $outputs $sar_outputs [get_ports sar_clk_gated]]

set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# asynchronous requests, as in the setup constraints
set_false_path -from $requests

set_output_delay -clock clk -max 50.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_input_delay -clock sar_clk -max 1.0 $sar_inputs
set_input_delay -clock sar_clk -min 0.0 $sar_inputs

set_output_delay -clock sar_clk -clock_fall -max [expr {0.75 * $sar_clk_period}] $sar_outputs
set_output_delay -clock sar_clk -clock_fall -min 0.0 $sar_outputs
