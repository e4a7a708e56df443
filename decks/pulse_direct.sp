* kisetta %{cell} %{corner} %{view} pulse width direct runs, D %{arc}
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

.nodeset v(xdut.%{state_net})=%{q_start}

* one source per pin with every corner of the waveform given, unlike the
* search decks, whose clock is the sum of two ramps
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
%{runs}
echo "kisetta_done"
.endc
.end
