* judge %{search} against a threshold of %{threshold} s, inside evaluate.inc
let e_ok = (b_x %{relation} %{threshold})
%{figure}
let probe_x = b_x
print probe_x
echo "probe_phase = $&b_phase"
echo "probe_ok = $&e_ok"
