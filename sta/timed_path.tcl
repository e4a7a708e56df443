# KISETTA_LIBERTY holds one Liberty path per line, KISETTA_CLOCK_SLEWS one slew per line
foreach path [split [string trim $::env(KISETTA_LIBERTY)] "\n"] {
    read_liberty $path
}
read_verilog $::env(KISETTA_NETLIST)
link_design kisetta_path

# commands and figures in ns and pF whatever units the library declares
set_cmd_units -time ns -capacitance pF

create_clock -name clk -period 10 [get_ports CLK]
set_load $::env(KISETTA_WIRE_LOAD) [get_nets n1]
set_input_transition $::env(KISETTA_DATA_SLEW) [get_ports D]

# KISETTA_CASE holds "port level" pairs of the held inputs of ff2
foreach {port level} $::env(KISETTA_CASE) {
    set_case_analysis $level [get_ports $port]
}

# KISETTA_ENDPOINT is the pin of ff2 that n1 drives
set endpoint_name $::env(KISETTA_ENDPOINT)
set endpoint [get_pins $endpoint_name]
set count 0
foreach slew [split [string trim $::env(KISETTA_CLOCK_SLEWS)] "\n"] {
    set_clock_transition $slew [get_clocks clk]
    foreach edge {rise fall} {
        set ends [find_timing_paths -path_delay max -${edge}_to $endpoint_name]
        puts "kisetta path $count $edge paths [llength $ends]"
        foreach end $ends {
            puts "kisetta path $count $edge start [get_full_name [get_property $end startpoint]]"
        }
        if {[llength $ends] != 1} {
            continue
        }
        set last [lindex [get_property [lindex $ends 0] points] end]
        puts "kisetta path $count $edge arrival [get_property $last arrival]"

        # The pin slew is read only after find_timing_paths, because get_property
        # on a pin before any path search crashes OpenSTA 3.1.
        puts "kisetta path $count $edge transition [get_property $endpoint slew_max_$edge]"
    }
    incr count
}
puts "kisetta path points: $count"
