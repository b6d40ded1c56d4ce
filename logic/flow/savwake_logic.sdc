current_design savwake_logic

# clocks
set clk_period 1000000.0
create_clock -name clk -period $clk_period [get_ports clk]
set sar_clk_period 30517.578
create_clock -name sar_clk -period $sar_clk_period [get_ports sar_clk]

# 1 kHz is no division of 32.768 kHz, so no path between the clocks is timed. The falling edge of
# clk reaches the sar_clk domain only through two flip-flops, and the reset of that domain is
# asserted with the clk domain's and released through two sar_clk flip-flops.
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

# The comparator decides within 1 us of the rising edge, and the falling edge reads dout.
# wake_word and max_errors are held by the microcontroller and are timed in the same way.
set_input_delay -clock clk -max 1000.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# recal and wake_clr come from the microcontroller's 32.768 kHz domain at any phase of clk and
# reach only the asynchronous set pins of their catch flip-flops, which two flip-flops bring into
# the clk domain. No clock relation exists, so no path from these ports is timed. A set that is
# released near a falling edge is harmless, because the catch flip-flop's D input is then 1.
set_false_path -from $requests

# The refmux needs 50 us after ref_sel moves, ahead of the next decision.
set_output_delay -clock clk -max 50000.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The sar comparator decides within 1 us of the rising edge of sar_clk_gated, and the next
# falling edge reads sar_dout.
set_input_delay -clock sar_clk -max 1000.0 $sar_inputs
set_input_delay -clock sar_clk -min 0.0 $sar_inputs

# sar_sample and the trial bits leave the falling edge and must reach the dac within a quarter
# period, so that it settles ahead of the comparator's rising edge. sar_valid and sar_code are
# given the same budget. sar_clk_gated is the clock itself and has no output delay.
set_output_delay -clock sar_clk -clock_fall -max [expr {0.75 * $sar_clk_period}] $sar_outputs
set_output_delay -clock sar_clk -clock_fall -min 0.0 $sar_outputs
