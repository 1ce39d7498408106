source /opt/signoff/sdc.tcl

create_clock -name clk -period 50 [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports {clk eoc}]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# The configuration registers and the element's receivers sit in the array's periphery on
# the same clock tree, so the budgets count from the tree's mean arrival. Each side gets a
# fifth of the period for its own clock-to-output and the wire, and a minimum of 0.
# rst_n is timed as released on a clock edge by its source, because every register clears
# on it directly and the logic has no reset synchroniser of its own.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 10 $outputs
set_output_delay {*}$outside -min 0 $outputs

# eoc comes from the comparator at any time in a tick. Its path is false because the
# two-flop synchroniser takes any arrival, and the synchroniser's second stage is timed as
# an ordinary register path.
set_false_path -from [get_ports eoc]
