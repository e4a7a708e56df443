let e_tclk = e_t0 + 1e-11 + e_ch
if (e_ts + e_dh) gt e_ch
  let e_tclk = e_t0 + 1e-11 + e_ts + e_dh
end
let e_edge = e_tclk
let e_t1s = e_tclk - e_ts - e_dh
let e_t1e = e_tclk - e_ts + e_dh
let e_t2s = e_tclk + e_th - e_dh
let e_t2e = e_tclk + e_th + e_dh
* an empty data window runs too, with the two ramps cancelling so D holds its start level
if (e_ts + e_th) le 0
  let e_t2s = e_t1s
  let e_t2e = e_t1e
end
let e_c0 = e_tclk - e_ch
let e_c1 = e_tclk + e_ch
let e_last = e_c1
if e_t2e gt e_last
  let e_last = e_t2e
end
let e_tend = e_last + e_settle
alter @vclk[pwl] = [ 0 0 $&e_a0 0 $&e_a1 $&vdd $&e_b0 $&vdd $&e_b1 0 $&e_c0 0 $&e_c1 $&vdd ]
alter @vd1[pwl] = [ 0 $&e_v0 $&e_t1s $&e_v0 $&e_t1e $&e_v1 ]
alter @vd2[pwl] = [ 0 0 $&e_t2s 0 $&e_t2e $&e_v2 ]
tran %{tstep} $&e_tend 0 $&tmax
let e_tlast = time[length(time)-1]
if e_tlast lt (e_tend * (1 - 1e-5))
  echo "kisetta_error %{search} transient stopped at $&e_tlast before $&e_tend"
  quit
end
meas tran e_q0 find v(q) at=$&e_t0
if abs(e_q0 - %{stored}) gt (0.1 * vdd)
  echo "kisetta_error %{search} Q holds $&e_q0 V before the first data edge, not the stored $&%{stored} V"
  quit
end
