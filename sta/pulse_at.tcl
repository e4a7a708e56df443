read_liberty $::env(KISETTA_LIBERTY)
read_verilog $::env(KISETTA_NETLIST)
link_design kisetta_top

set pin $::env(KISETTA_PIN)
set pulses {high low}
if {[info exists ::env(KISETTA_PULSES)]} {
    set pulses $::env(KISETTA_PULSES)
}
set waveforms {high {0 4} low {0 6}}

# OpenSTA checks pulse widths on clock nets only and reports the pulse with the
# least slack, so the pin is made a 10 ns clock whose shorter phase is the pulse
set index 0
foreach slew [split [string trim $::env(KISETTA_SLEWS)] "\n"] {
    foreach pulse $pulses {
        set waveform [dict get $waveforms $pulse]
        create_clock -name clk -period 10 -waveform $waveform [get_ports $pin]
        set_clock_transition $slew [get_clocks clk]
        puts "kisetta pulse $index $pulse"
        report_check_types -min_pulse_width -verbose -digits 6
        delete_clock [get_clocks clk]
    }
    incr index
}
puts "kisetta pulses done: $index"
