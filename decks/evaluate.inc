* evaluate %{search} at skews e_ts, e_th
let e_ok = 0
* out of range until the judge sets it, so a judge without a figure stops the search
let e_fig = 10
%{stimulus}
let e_tj = e_edge + (1 + pushout) * e_ref
meas tran e_vj find v(q) at=$&e_tj
%{judge}
destroy all
let e_count = e_count + 1
echo "status %{search} ts $&e_ts th $&e_th ok $&e_ok figure $&e_fig"
