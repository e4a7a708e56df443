# KISETTA_LIBERTY holds one Liberty path per line, in the order they are read
foreach path [split [string trim $::env(KISETTA_LIBERTY)] "\n"] {
    read_liberty $path
}
read_verilog $::env(KISETTA_NETLIST)
link_design $::env(KISETTA_TOP)

set_cmd_units -time ns -capacitance pF

# OpenSTA checks no slew at the pins of an ideal clock, and set_clock_transition
# alone leaves the CLK pins out of the report, so the clock is propagated from its
# port, which gets the same input transition as the others
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $::env(KISETTA_SLEW) [all_inputs]

puts "kisetta max_transition"
report_check_types -max_slew -verbose -digits 6 -max_count 100
puts "kisetta max_transition done"
