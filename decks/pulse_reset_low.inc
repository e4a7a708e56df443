* the search sets e_ts; in a reset pulse deck it is the width of the RESET_B
* low pulse, whose falling 50% point is the judged edge; that edge comes a fixed
* wait after the start, so the reference run at a doubled width moves the rising
* edge alone (with CLK high and D low a floating master node drifts by about
* 0.2 ps of clear delay each time the wait doubles)
let e_pw = e_ts
let e_tclk = e_t0 + e_wait
let e_edge = e_tclk
let e_r0 = e_tclk - e_rh
let e_r1 = e_tclk + e_rh
let e_f0 = e_tclk + e_pw - e_rh
let e_f1 = e_tclk + e_pw + e_rh
let e_last = e_f1
let e_tend = e_last + e_settle
* CLK stays high after the loading edge, or low after the loading pulse, so no
* clock edge can capture D; D moves to its level after the loading edge
alter @vclk[pwl] = [ 0 0 $&e_a0 0 $&e_a1 $&vdd $&e_b0 $&vdd $&e_b1 $&e_ck ]
alter @vd[pwl] = [ 0 $&vdd $&e_d0 $&vdd $&e_d1 $&e_dv ]
alter @vrb1[pwl] = [ 0 $&vdd $&e_r0 $&vdd $&e_r1 0 ]
alter @vrb2[pwl] = [ 0 0 $&e_f0 0 $&e_f1 $&vdd ]
tran %{tstep} $&e_tend 0 $&tmax
let e_tlast = time[length(time)-1]
if e_tlast lt (e_tend * (1 - 1e-5))
  echo "kisetta_error %{search} transient stopped at $&e_tlast before $&e_tend"
  quit
end
meas tran e_q0 find v(q) at=$&e_t0
if abs(e_q0 - e_v0) gt (0.1 * vdd)
  echo "kisetta_error %{search} Q holds $&e_q0 V before the reset pulse, not the stored $&e_v0 V"
  quit
end
