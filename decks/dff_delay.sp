* kisetta %{cell} %{corner} %{view} clock to output delay and pin capacitance
.lib "%{models}" %{section}
.include "%{netlist}"
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xdut %{connections} %{cell}
%{fixture}

* rewritten by alter before every run
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)

.control
set noaskquit
set num_threads=1
let vdd = %{vdd}
let tmax = %{tmax}
let d_value = 0
let d_tlast = 0
%{runs}
echo "kisetta_done"
.endc
.end
