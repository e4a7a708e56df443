* window above the knee %{search}
let e_ts = %{setup_skew}
let e_th = %{hold_skew}
%{evaluate}
echo "%{search} = $&e_ok"
