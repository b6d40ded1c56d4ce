current_design savwake_cal

# clock
set clk_period 1000000.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [get_ports {rst_n dout}]
set outputs [get_ports {g1[*] g2[*] ref_sel cal_done overload}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs

# The comparator decides within 1 us of the rising edge, and the falling edge reads dout.
set_input_delay -clock clk -max 1000.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The refmux needs 50 us after ref_sel moves, ahead of the next decision.
set_output_delay -clock clk -max 50000.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
