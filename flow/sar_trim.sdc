current_design sar_trim

# CLOCK
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# The decision settles within 20 ns of the strobe, which leaves on a clock edge, so 30 ns covers
# the strobe's way out and the decision's way back.
set_input_delay -clock clk -max 30 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# CODE, STROBE AND DONE
set_output_delay -clock clk -max 20 [get_ports {code[*] cmp_clk done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] cmp_clk done}]

# RESET
# rst_n is released with no relation to clk. Its recovery check is replaced by a 10 ns bound on
# the reset net, so every register leaves reset within two adjacent cycles. That is safe because
# only the wait counter moves in the first 32 cycles, and a late bit lengthens the wait by one.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# TRIM OVERRIDE
# ovr and code_in are set before the search starts and held, and they reach only the code
# outputs through the override mux, so no path from them is timed.
set_false_path -from [get_ports {ovr code_in[*]}]
