# ilm_sequencer, 4 ns clock
source /opt/signoff/sdc.tcl

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# write_sdc leaves derates out, so the flow sources this file again at each step
source $::env(ILM_ROOT)/flow/derate.tcl

# port electrical
# The clock driver is the race bench's buf_2, so that both trees start alike.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.008 [all_outputs]

# inputs
# The chip's logic is clocked by a tree balanced to these registers, so its inputs count from their mean clock arrival.
set outside [at_mean_arrival clk]
# Clock-to-Q of the chip's register and its address and enable decode take at most 1.6 ns at the slow corner.
set_input_delay {*}$outside -max 1.6 $inputs
# The chip's fastest register still takes 0.2 ns from clock to Q at the fast corner.
set_input_delay {*}$outside -min 0.2 $inputs

# outputs
# The race bench's tree and dfrtp_1 put the row lines out 1.55 ns after clk in this timer at the slow corner, and its least
# margin (0.38 ns at fs_cold against 0.3 ns) allows little more, so the outputs must be out 1.6 ns after clk, uncertainty included.
set_output_delay -clock clk -max 2.3 [all_outputs]
# The read column selects settle 0.04 ns ahead of the row lines in the race bench and keep 0.42 ns of margin at fs_cold, so
# they may be out 0.1 ns later.
set_output_delay -clock clk -max 2.2 [get_ports {rcol_n[*]}]
# The array is idle from the falling edge of clk, so an output may change as soon as the rising edge has passed.
set_output_delay -clock clk -min 0.0 [all_outputs]
