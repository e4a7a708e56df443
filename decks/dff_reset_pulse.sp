* kisetta %{cell} %{corner} %{view} reset pulse width search %{title}
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

* the slave latch starts high, so the loading clock pulse with D high loads it
* again without a Q edge; CLK and D then move to the side state
.nodeset v(xdut.%{state_net})=%{q_start}

* the reset pulse is the sum of two ramps, one per edge, so a pulse narrower
* than its ramps is a runt and not a moved edge; all sources are rewritten by
* alter before every run
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
vrb1 rb rm pwl(0 0 1n 0)
vrb2 rm 0 pwl(0 0 1n 0)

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
