# Sequencer constraints

source /opt/signoff/sdc.tcl

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Each output feeds a driver of its own in the analog blocks, so the load is
# one gate input and a short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets of 20 % of the period
# Port delays count from the registers' mean clock arrival once the tree is
# built, and from the ideal edge before.
set outside [at_mean_arrival clk]

# strobe and comparator_out are asynchronous. Their setup budget only keeps
# the wire to the first synchroniser stage short.
# rst_n is released from outside logic on clk, and nothing in the block
# synchronises the release, so recovery and removal are checked.
# mode8 and ramp_half settle before the strobe and are sampled once per
# conversion, so a single-cycle check is safe.
set inputs [get_ports {strobe comparator_out rst_n mode8 ramp_half}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Leave the analog blocks' own drivers 20 % of the period
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# strobe and comparator_out have no phase relation to clk and each reaches
# only the first stage of its synchroniser, so hold is not checked on them.
set_false_path -hold -from [get_ports {strobe comparator_out}]
