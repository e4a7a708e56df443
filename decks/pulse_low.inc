* the search sets e_ts; in a pulse width deck it is the width of the CLK
* low pulse, whose ending rising 50% point is the judged edge
let e_pw = e_ts
let e_c0 = e_t0 + e_dh + e_rel - e_ch
let e_c1 = e_t0 + e_dh + e_rel + e_ch
let e_tclk = e_t0 + e_dh + e_rel + e_pw
let e_edge = e_tclk
let e_f0 = e_tclk - e_ch
let e_f1 = e_tclk + e_ch
let e_last = e_f1
let e_tend = e_last + e_settle
alter @vclk1[pwl] = [ 0 0 $&e_a0 0 $&e_a1 $&vdd $&e_c0 $&vdd $&e_c1 0 ]
alter @vclk2[pwl] = [ 0 0 $&e_f0 0 $&e_f1 $&e_cv2 ]
alter @vd[pwl] = [ 0 $&e_v0 $&e_t0 $&e_v0 $&e_t1 $&e_v1 ]
tran %{tstep} $&e_tend 0 $&tmax
let e_tlast = time[length(time)-1]
if e_tlast lt (e_tend * (1 - 1e-5))
  echo "kisetta_error %{search} transient stopped at $&e_tlast before $&e_tend"
  quit
end
meas tran e_q0 find v(q) at=$&e_t0
if abs(e_q0 - e_v0) gt (0.1 * vdd)
  echo "kisetta_error %{search} Q holds $&e_q0 V before the data edge, not the stored $&e_v0 V"
  quit
end
