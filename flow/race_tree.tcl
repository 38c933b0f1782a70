# The race bench's clock tree and row flops, timed like the routed block
read_lef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_liberty $env(ILM_LIB)
read_verilog $env(ILM_ROOT)/flow/race_tree.v
link_design race_tree

create_clock -name clk -period 4.0 [get_ports clk]
set_propagated_clock [all_clocks]
source $env(ILM_ROOT)/flow/derate.tcl
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# the bench's wire loads at ss_cold (wire = 1.1) and its output buffers
set_load 0.011 [get_nets ck_root]
set_load 0.022 [get_nets {ck_a ck_b}]
set_load 0.0045 [get_ports {ra*}]
set_load 0.0067 [get_ports {rcol*}]
set_output_delay -clock clk 0 [all_outputs]

set out [open $env(ILM_OUT) w]
foreach pin [all_registers -clock_pins] {
    puts $out "latency [get_full_name $pin] [get_property $pin arrival_max_rise]"
}
foreach port [all_outputs] {
    set pin [sta::get_port_pin_error port $port]
    set time [expr {max([get_property $pin arrival_max_rise], [get_property $pin arrival_max_fall])}]
    puts $out "clock_to_output [get_full_name $port] $time"
}
close $out
