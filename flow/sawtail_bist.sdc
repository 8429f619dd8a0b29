# March C- controller on the macro's 200 MHz clock
current_design sawtail_bist

create_clock -name clk -period 5.0 [get_ports clk]

set memory_inputs [get_ports {mem_q[*]}]
set memory_outputs [get_ports {mem_we mem_waddr[*] mem_d[*] mem_re mem_raddr[*]}]
set tester_inputs [get_ports {rst_n start}]
set tester_outputs [get_ports {done pass fail_addr[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $memory_inputs $tester_inputs]
set_load 0.01 [concat $memory_outputs $tester_outputs]

# Derated here as well as in the final timing, so that the flow repairs against the same margin.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Q is valid 3.5 ns after the edge at the worst corner, and holds until the next read's sense enable, which is
# about 0.6 ns after the edge at ff_hot and code 7.
set_input_delay {*}$outside -max 3.5 $memory_inputs
set_input_delay {*}$outside -min 0.5 $memory_inputs

# The macro needs its inputs about 1.0 ns before the edge at ss_cold, plus 0.33 ns in its input delay gates. They
# must hold for 0.3 ns after the edge, which is where the macro's pattern bench changes them.
set_output_delay {*}$outside -max 1.4 $memory_outputs
set_output_delay {*}$outside -min -0.3 $memory_outputs

# tester side, half a cycle each way
set_input_delay {*}$outside -max 2.5 $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max 2.5 $tester_outputs
set_output_delay {*}$outside -min 0.0 $tester_outputs

# rst_n is released with no timing to the clock and reaches only the two-stage reset synchroniser, which takes the
# metastability, so its release keeps the recovery bound above and drops the removal check.
set_false_path -hold -from [get_ports rst_n]
