# KISETTA_LIBERTY holds one Liberty path per line, in the order they are read
set count 0
foreach path [split [string trim $::env(KISETTA_LIBERTY)] "\n"] {
    read_liberty $path
    incr count
}
puts "kisetta beside libraries: $count"

read_verilog $::env(KISETTA_NETLIST)
link_design beside

# commands and figures in ns and pF whatever units the libraries declare
set_cmd_units -time ns -capacitance pF

create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $::env(KISETTA_CLOCK_SLEW) [get_clocks clk]
set data [all_inputs -no_clocks]
set_input_transition $::env(KISETTA_PIN_SLEW) $data
set_input_delay 0 -clock clk $data

proc port_of {pin} {
    return [get_ports [get_full_name [get_nets -of_objects [get_pins $pin]]]]
}

# KISETTA_CHECKS holds "instance/pin check edge" per line
set path_delays {setup max hold min recovery max removal min}
foreach line [split [string trim $::env(KISETTA_CHECKS)] "\n"] {
    lassign $line pin check edge
    puts "kisetta beside check $pin $check $edge [get_full_name [port_of $pin]]"
    report_checks -path_delay [dict get $path_delays $check] -${edge}_to [get_pins $pin] \
        -fields {slew} -digits 6
}

# OpenSTA checks pulse widths on clock pins only, so the port of each pulsed pin is
# made the one clock in turn, at the slew that the pulse is read at
delete_clock [get_clocks clk]
foreach line [split [string trim $::env(KISETTA_PULSES)] "\n"] {
    lassign $line pin pulse slew
    set port [port_of $pin]
    create_clock -name pulse -period 10 $port
    set_clock_transition $slew [get_clocks pulse]
    puts "kisetta beside pulse $pin $pulse [get_full_name $port]"
    report_check_types -min_pulse_width -verbose -digits 6 -max_count 100
    delete_clock [get_clocks pulse]
}
puts "kisetta beside done"
