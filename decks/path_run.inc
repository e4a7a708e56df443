* %{name}: clock slew %{slew} ns
alter @vclk[pwl] = [ %{clock} ]
alter @vd[pwl] = [ %{data} ]
tran %{tstep} %{stop} 0 $&tmax
let p_tlast = time[length(time)-1]
if p_tlast lt (%{stop} * (1 - 1e-5))
  echo "kisetta_error %{name} transient stopped at $&p_tlast before %{stop}"
  quit
end
meas tran p_rise50 when v(n1)=%{half} rise=1 td=%{from_rise}
meas tran p_rise20 when v(n1)=%{low} rise=1 td=%{from_rise}
meas tran p_rise80 when v(n1)=%{high} rise=1 td=%{from_rise}
meas tran p_fall50 when v(n1)=%{half} fall=1 td=%{from_fall}
meas tran p_fall80 when v(n1)=%{high} fall=1 td=%{from_fall}
meas tran p_fall20 when v(n1)=%{low} fall=1 td=%{from_fall}
let p_value = p_rise50 - %{edge_rise}
echo "%{name}_arrival_rise = $&p_value"
let p_value = p_rise80 - p_rise20
echo "%{name}_transition_rise = $&p_value"
let p_value = p_fall50 - %{edge_fall}
echo "%{name}_arrival_fall = $&p_value"
let p_value = p_fall20 - p_fall80
echo "%{name}_transition_fall = $&p_value"
destroy all
