# KISETTA_LIBERTY holds one Liberty path per line, in the order they are read
set count 0
foreach path [split [string trim $::env(KISETTA_LIBERTY)] "\n"] {
    read_liberty $path
    incr count
}
puts "kisetta beside libraries: $count"

read_verilog $::env(KISETTA_NETLIST)
link_design regs

# commands and figures in ns and pF whatever units the libraries declare
set_cmd_units -time ns -capacitance pF

create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $::env(KISETTA_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(KISETTA_DATA_SLEW) [get_ports d]
set_input_delay 0 -clock clk [get_ports d]

# the first stage, whose D is the input port itself
set loads [get_pins -of_objects [get_nets d]]
if {[llength $loads] != 1} {
    error "net d has [llength $loads] pins, expected the D pin of the first stage"
}
set endpoint [lindex $loads 0]
set flop [get_cells -of_objects $endpoint]
puts "kisetta beside endpoint [get_full_name $endpoint] [get_property $endpoint lib_pin_name] [get_property $flop ref_name]"

foreach {check path_delay} {setup max hold min} {
    foreach edge {rise fall} {
        puts "kisetta beside check $check $edge"
        report_checks -path_delay $path_delay -${edge}_to $endpoint -fields {slew} -digits 6
    }
}
puts "kisetta beside done"
