* %{name}: %{pin} rises and falls through a %{slew} ns ramp
alter cq %{load_farad}
%{sources}
tran %{tstep} %{stop} 0 $&tmax
let d_tlast = time[length(time)-1]
if d_tlast lt (%{stop} * (1 - 1e-5))
  echo "kisetta_error %{name} transient stopped at $&d_tlast before %{stop}"
  quit
end
meas tran d_charge_rise integ i(%{source}) from=%{rise_from} to=%{rise_to}
meas tran d_charge_fall integ i(%{source}) from=%{fall_from} to=%{fall_to}
let d_value = abs(d_charge_rise) / vdd
echo "%{name}_rise_capacitance = $&d_value"
let d_value = abs(d_charge_fall) / vdd
echo "%{name}_fall_capacitance = $&d_value"
destroy all
