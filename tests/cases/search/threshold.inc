* evaluate %{search} against a threshold of %{threshold} s
* the resistor transient gives the evaluation its own plot, so destroy all
* removes every vector the bench did not declare
tran 1n 10n
let e_ok = (b_x %{relation} %{threshold})
destroy all
let e_count = e_count + 1
echo "probe_x = $&b_x"
echo "probe_phase = $&b_phase"
echo "probe_ok = $&e_ok"
