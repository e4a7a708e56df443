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

set endpoint [get_pins ff2/D]
set count 0
foreach slew [split [string trim $::env(KISETTA_CLOCK_SLEWS)] "\n"] {
    set_clock_transition $slew [get_clocks clk]
    foreach edge {rise fall} {
        set ends [find_timing_paths -path_delay max -${edge}_to ff2/D]
        if {[llength $ends] != 1} {
            error "[llength $ends] timed paths end at ff2/D $edge"
        }
        set end [lindex $ends 0]
        set start [get_full_name [get_property $end startpoint]]
        if {![string match ff1/* $start]} {
            error "the path to ff2/D $edge starts at $start"
        }
        set last [lindex [get_property $end points] end]
        puts "kisetta path $count $edge arrival [get_property $last arrival]"

        # The pin slew is read only after find_timing_paths, because get_property
        # on a pin before any path search crashes OpenSTA 3.1.
        puts "kisetta path $count $edge transition [get_property $endpoint slew_max_$edge]"
    }
    incr count
}
puts "kisetta path points: $count"
