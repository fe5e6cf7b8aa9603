# Clock gate check for the comparator clock

# Hold the enable of the gate that drives a clock port to the clock at the gate
# OpenSTA infers a clock gating check only where the gated clock reaches a register, and cmp_clk
# leaves through a port, so the gate would go unchecked. Its enable is held instead by data
# checks against the gate's clock input: it must settle before the edge that opens the gate and
# must not change before the edge that closes it. The multicycle paths put both on the opening
# edge after the launch and the closing edge of the launch itself.
proc check_clock_gate {port margin} {
    # Walk back from the port through buffers to the gate
    set net [get_nets $port]
    while 1 {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            error "check_clock_gate: net [get_full_name $net] has [llength $driver] drivers"
        }
        set gate [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $gate -filter "direction == input"]
        if {[llength $inputs] != 1} break
        set net [get_nets -of_objects $inputs]
    }
    if {[llength $inputs] != 2} {
        error "check_clock_gate: gate [get_full_name $gate] of $port has [llength $inputs] inputs"
    }

    # Tell the clock input from the enable
    sta::worst_slack_cmd max
    set clock_pins {}
    set enable_pins {}
    foreach pin $inputs {
        if {[sta::is_clock $pin]} { lappend clock_pins $pin } else { lappend enable_pins $pin }
    }
    if {[llength $clock_pins] != 1 || [llength $enable_pins] != 1} {
        error "check_clock_gate: gate [get_full_name $gate] of $port has [llength $clock_pins] clock inputs"
    }
    set clock_pin [lindex $clock_pins 0]
    set enable_pin [lindex $enable_pins 0]

    # Find the clock edges that open and close the gate from the sense of its arc
    set arcs [get_timing_edges -from $clock_pin -to $driver]
    set sense [get_property [lindex $arcs 0] sense]
    switch $sense {
        positive_unate { set open rise; set close fall }
        negative_unate { set open fall; set close rise }
        default { error "check_clock_gate: the clock arc of [get_full_name $gate] is $sense" }
    }

    set_data_check -${open}_from $clock_pin -to $enable_pin -setup $margin
    set_data_check -${close}_from $clock_pin -to $enable_pin -hold $margin
    set_multicycle_path -setup 1 -to $enable_pin
    set_multicycle_path -hold -1 -to $enable_pin
    puts "check_clock_gate: [get_full_name $enable_pin] held to [get_full_name $clock_pin], opening on $open"
}
