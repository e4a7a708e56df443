read_liberty $::env(KISETTA_LIBERTY)
read_verilog $::env(KISETTA_NETLIST)
link_design kisetta_top

set constrained $::env(KISETTA_PIN)
set instance $::env(KISETTA_INSTANCE)
create_clock -name clk -period 10 [get_ports $::env(KISETTA_RELATED_PIN)]
set_input_delay 0 -clock clk [get_ports $constrained]

# KISETTA_CASE holds "pin level" pairs for side inputs held constant
if {[info exists ::env(KISETTA_CASE)]} {
    foreach {pin level} $::env(KISETTA_CASE) {
        set_case_analysis $level [get_ports $pin]
    }
}

# KISETTA_CHECKS holds "check path_delay {edges}" triples
set checks {setup max {rise fall} hold min {rise fall}}
if {[info exists ::env(KISETTA_CHECKS)]} {
    set checks $::env(KISETTA_CHECKS)
}

# KISETTA_PAIRS holds "related_slew constrained_slew" per line, in ns
set index 0
foreach pair [split [string trim $::env(KISETTA_PAIRS)] "\n"] {
    lassign $pair related_slew constrained_slew
    set_clock_transition $related_slew [get_clocks clk]
    set_input_transition $constrained_slew [get_ports $constrained]
    foreach {check path_delay edges} $checks {
        foreach edge $edges {
            puts "kisetta pair $index $check $edge"
            report_checks -path_delay $path_delay -${edge}_to $instance/$constrained -digits 6
        }
    }
    incr index
}
puts "kisetta pairs done: $index"
