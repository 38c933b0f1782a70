# Routed sequencer at one Liberty corner: slacks, electrical limits, clock latency, levels and output times
read_db $env(ILM_RESULTS)/6_final.odb
read_liberty $env(ILM_LIB)
read_spef $env(ILM_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $env(ILM_SDC)

set out [open $env(ILM_OUT) w]
puts $out "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"

# electrical limits; the kit's Liberty sets no fanout limit
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"

proc latest {pin} {
    set rise [get_property $pin arrival_max_rise]
    set fall [get_property $pin arrival_max_fall]
    return [expr {max($rise, $fall)}]
}

# clock latency and buffer levels of each register
foreach pin [all_registers -clock_pins] {
    set name [get_full_name $pin]
    puts $out "latency $name [get_property $pin arrival_max_rise]"
    set levels 0
    set iterm [sta::sta_to_db_pin $pin]
    for {set hop 0} {$hop < 16} {incr hop} {
        set net [$iterm getNet]
        if {[llength [$net getBTerms]]} break
        set driver [$net getFirstOutput]
        if {$driver eq "NULL"} { error "clock net [$net getName] has no driver" }
        set inst [$driver getInst]
        incr levels
        set iterm ""
        foreach candidate [$inst getITerms] {
            if {[$candidate isInputSignal] && [$candidate getNet] ne "NULL"} { set iterm $candidate }
        }
        if {$iterm eq ""} { error "[$inst getName] on the clock path has no input" }
    }
    if {$hop == 16} { error "no clock port within 16 cells of $name" }
    puts $out "levels $name $levels"
}

# outputs from the clock edge
foreach port [all_outputs] {
    set pin [sta::get_port_pin_error port $port]
    puts $out "clock_to_output [get_full_name $port] [latest $pin]"
}
close $out
