* kisetta %{cell} %{corner} %{view} release search %{title}
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

* the slave latch starts high and the first clock pulse, with D and RESET_B
* high, stores Q high again; RESET_B then falls in operation
.nodeset v(xdut.%{state_net})=%{vdd}

* RESET_B is the sum of its assertion ramp and its release ramp, so a reset
* narrower than its ramps is a runt; clock and reset are rewritten by alter
* before every run
vclk clk 0 pwl(0 0 1n 0)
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
