# pontune_cal: 1 MHz system clock, slow and fast corners with a 5% derate
current_design pontune_cal

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# test pins, driven by the tester from its own copy of the clock
set_input_delay -max 300 -clock clk [get_ports {tm code_in[*]}]
set_input_delay -min 0 -clock clk [get_ports {tm code_in[*]}]

# RST_N and RECAL are asynchronous and pass a two-flop synchroniser, so we drop their hold
# check and only bound the wire to the first stage.
set_input_delay 0 -clock clk [get_ports {rst_n recal}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n recal}]
set_false_path -hold -from [get_ports {rst_n recal}]

# The StrongARM's decision settles 155 to 245 ns after the strobe rises, and the strobe is
# launched on the falling edge, so the decision counts from that edge.
set_input_delay -max 245 -clock clk -clock_fall [get_ports decision]
set_input_delay -min 155 -clock clk -clock_fall [get_ports decision]

# The strobe must leave room for the comparator's 245 ns before the rising edge that takes
# the decision.
set_output_delay -max 245 -clock clk [get_ports strobe]
set_output_delay -min 0 -clock clk [get_ports strobe]

# The master's switches must follow the clock within 5 ns, so that one integration lasts the
# period to 0.5%, half of the half code step.
set_output_delay -max [expr {$period - 5}] -clock clk [get_ports {reset_phase integrate}]
set_output_delay -min 0 -clock clk [get_ports {reset_phase integrate}]

# code lines to selectors F and M, and the CODE and BUSY pins read by the tester
set_output_delay -max 300 -clock clk [get_ports {code[*] master_code[*] busy}]
set_output_delay -min 0 -clock clk [get_ports {code[*] master_code[*] busy}]
