* kisetta %{cell} %{corner} %{view} pulse width search %{title}
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

* the slave latch starts at the stored value, so the first clock pulse
* loads it again without a Q edge
.nodeset v(xdut.%{state_net})=%{q_start}

* the clock pulse is the sum of two ramps, one per edge, so a pulse narrower
* than its ramps is a runt and not a moved edge; all sources are rewritten by
* alter before every run
vclk1 clk cm pwl(0 0 1n 0)
vclk2 cm 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)

.control
set noaskquit
set num_threads=1
%{declarations}
let vdd = %{vdd}
let pushout = %{pushout}
let tmax = %{tmax}
%{jobs}
echo "kisetta_done"
.endc
.end
