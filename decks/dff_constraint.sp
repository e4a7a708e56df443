* kisetta %{cell} %{corner} %{view} constraint search %{title}
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

* the slave latch starts at the stored value, so the first clock pulse
* loads it again without a Q edge
.nodeset v(xdut.%{state_net})=%{q_start}

* clock and data are rewritten by alter before every run; the data pulse is
* the sum of two ramps so that overlapping edges give a runt, not a moved edge
vclk clk 0 pwl(0 0 1n 0)
vd1 %{pin_net} dm pwl(0 0 1n 0)
vd2 dm 0 pwl(0 0 1n 0)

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
