# Sequencer constraints
current_design seq

# Create the 4.096 MHz clock
# Registers load on both edges, so most paths have half a period.
create_clock -name clk -period 244.141 [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drive and load
# The outputs drive the switch drivers' first inverters, and slot, valid and ready leave the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Budget the outputs from the mean clock arrival
# Every output must settle within 10 ns of the clock edge that launched it, a small share of the
# 122 ns half clock that parts the phases, so outputs are timed against both edges.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set settle 10.0
set half [expr {244.141 / 2}]
set_output_delay {*}$outside -max [expr {$half - $settle}] [all_outputs]
set_output_delay {*}$outside -max [expr {$half - $settle}] -clock_fall -add_delay [all_outputs]
set_output_delay {*}$outside -min 0 -add_delay [all_outputs]
set_output_delay {*}$outside -min 0 -clock_fall -add_delay [all_outputs]

# Bound the power-down input
# pd is asynchronous to clk and its release is safe at any point of the clock (see the RTL),
# so its paths to the registers' resets are bounded rather than timed against an edge. The input
# delay only gives the port a clock; the bound replaces its recovery check.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
