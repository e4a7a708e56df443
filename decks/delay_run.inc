* %{name}: clock slew %{slew} ns, load %{load} pF
alter cq %{load_farad}
%{sources}
tran %{tstep} %{stop} 0 $&tmax
let d_tlast = time[length(time)-1]
if d_tlast lt (%{stop} * (1 - 1e-5))
  echo "kisetta_error %{name} transient stopped at $&d_tlast before %{stop}"
  quit
end
meas tran d_rise50 when v(q)=%{half} rise=1 td=%{edge_rise}
meas tran d_rise20 when v(q)=%{low} rise=1 td=%{edge_rise}
meas tran d_rise80 when v(q)=%{high} rise=1 td=%{edge_rise}
meas tran d_fall50 when v(q)=%{half} fall=1 td=%{edge_fall}
meas tran d_fall80 when v(q)=%{high} fall=1 td=%{edge_fall}
meas tran d_fall20 when v(q)=%{low} fall=1 td=%{edge_fall}
let d_value = d_rise50 - %{edge_rise}
echo "%{name}_cell_rise = $&d_value"
let d_value = d_rise80 - d_rise20
echo "%{name}_rise_transition = $&d_value"
let d_value = d_fall50 - %{edge_fall}
echo "%{name}_cell_fall = $&d_value"
let d_value = d_fall20 - d_fall80
echo "%{name}_fall_transition = $&d_value"
destroy all
