* %{name}: %{related} %{related_edge} slew %{slew} ns, load %{load} pF
alter cq %{load_farad}
%{sources}
tran %{tstep} %{stop} 0 $&tmax
let d_tlast = time[length(time)-1]
if d_tlast lt (%{stop} * (1 - 1e-5))
  echo "kisetta_error %{name} transient stopped at $&d_tlast before %{stop}"
  quit
end
meas tran d_start find v(q) at=%{start}
if abs(d_start - %{stored}) gt (0.1 * vdd)
  echo "kisetta_error %{name} %{output} holds $&d_start V before the %{related} edge, not %{stored} V"
  quit
end
meas tran d_out50 when v(q)=%{half} %{output_edge}=1 td=%{start}
meas tran d_first when v(q)=%{first} %{output_edge}=1 td=%{start}
meas tran d_second when v(q)=%{second} %{output_edge}=1 td=%{start}
let d_value = d_out50 - %{edge}
echo "%{name}_%{delay_table} = $&d_value"
let d_value = d_second - d_first
echo "%{name}_%{transition_table} = $&d_value"
destroy all
