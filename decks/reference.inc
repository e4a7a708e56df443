* reference delay %{search} with skews e_ts, e_th relaxed
%{stimulus}
meas tran e_tq when v(q)=$&e_half %{qedge}=1 td=$&e_tclk
let %{result} = e_tq - e_edge
destroy all
let e_count = e_count + 1
echo "%{search} = $&%{result}"
