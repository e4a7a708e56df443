read_liberty $::env(KISETTA_LIBERTY)
read_verilog $::env(KISETTA_NETLIST)
link_design kisetta_top

# commands and figures in ns and pF whatever units the library declares
set_cmd_units -time ns -capacitance pF

set instance $::env(KISETTA_INSTANCE)
create_clock -name clk -period 10 [get_ports $::env(KISETTA_RELATED_PIN)]
set_clock_transition $::env(KISETTA_CLOCK_SLEW) [get_clocks clk]

# KISETTA_CASE holds "pin level" pairs of the held inputs, KISETTA_PINS the
# inputs whose checks are reported
foreach {pin level} $::env(KISETTA_CASE) {
    set_case_analysis $level [get_ports $pin]
}
foreach pin $::env(KISETTA_PINS) {
    set_input_transition $::env(KISETTA_DATA_SLEW) [get_ports $pin]
    set_input_delay 0 -clock clk [get_ports $pin]
}

set count 0
foreach pin $::env(KISETTA_PINS) {
    foreach {check path_delay} {setup max hold min} {
        foreach edge {rise fall} {
            puts "kisetta when $pin $check $edge"
            report_checks -path_delay $path_delay -${edge}_to $instance/$pin -fields {slew} \
                -digits 6
            incr count
        }
    }
}
puts "kisetta when checks: $count"
