* evaluate %{search} against a threshold of %{threshold} s
* the resistor transient gives the evaluation its own plot, so destroy all
* removes every vector the bench did not declare
tran 1n 10n
let e_ok = (b_x %{relation} %{threshold})
%{figure}
let probe_x = b_x
print probe_x
destroy all
let e_count = e_count + 1
echo "probe_phase = $&b_phase"
echo "probe_ok = $&e_ok"
