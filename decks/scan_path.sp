* kisetta %{cell} to %{capture_cell} %{pin} %{corner} timed path, wire load %{wire_load} pF
.lib "%{models}" %{section}
%{includes}
.temp %{temperature}

vpwr vpwr 0 %{vdd}
xff1 %{launch} %{cell}
xff2 %{capture} %{capture_cell}
cwire n1 0 %{wire_farad}

* the other inputs of ff2
%{held}

* rewritten by alter before every run
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)

.control
set noaskquit
set num_threads=1
let tmax = %{tmax}
let p_value = 0
let p_tlast = 0
%{runs}
echo "kisetta_done"
.endc
.end
