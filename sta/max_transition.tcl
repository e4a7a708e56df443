# KISETTA_LIBERTY holds one Liberty path per line, in the order they are read
foreach path [split [string trim $::env(KISETTA_LIBERTY)] "\n"] {
    read_liberty $path
}
read_verilog $::env(KISETTA_NETLIST)
link_design $::env(KISETTA_TOP)

set_cmd_units -time ns -capacitance pF

# every input, the clock port too, at the same transition
create_clock -name clk -period 10 [get_ports clk]
set_input_transition $::env(KISETTA_SLEW) [all_inputs]
set_clock_transition $::env(KISETTA_SLEW) [get_clocks clk]

# OpenSTA checks no slew at the pins of an ideal clock, so the CLK pins show only
# once the clock is propagated from its port
puts "kisetta max_transition ideal"
report_check_types -max_slew -verbose -digits 6 -max_count 100
set_propagated_clock [get_clocks clk]
puts "kisetta max_transition propagated"
report_check_types -max_slew -verbose -digits 6 -max_count 100
puts "kisetta max_transition done"
