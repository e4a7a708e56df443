* kisetta %{cell} %{corner} %{view} release search %{title}
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

* RESET_B is low from the start, so the slave latch starts cleared
.nodeset v(xdut.%{state_net})=%{q_start}

* clock and reset are rewritten by alter before every run
vclk clk 0 pwl(0 0 1n 0)
vrb rb 0 pwl(0 0 1n 0)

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
