* recovery searches set e_ts and removal searches e_th, the other staying 0,
* so the lead of RESET_B's 50% release point over CLK's is the recovery skew
let e_lead = e_ts - e_th
let e_tclk = e_t0 + 1e-11 + e_ch
if (e_lead + e_rh) gt e_ch
  let e_tclk = e_t0 + 1e-11 + e_lead + e_rh
end
let e_edge = e_tclk
let e_r0 = e_tclk - e_lead - e_rh
let e_r1 = e_tclk - e_lead + e_rh
let e_c0 = e_tclk - e_ch
let e_c1 = e_tclk + e_ch
* the shortest reset is asserted one written RESET_B pulse width before the
* earlier of the release and the clock edge
let e_fa = e_assert
if e_short gt 0.5
  let e_fa = e_tclk - e_mpw
  if e_lead gt 0
    let e_fa = e_tclk - e_lead - e_mpw
  end
end
let e_f0 = e_fa - e_rh
let e_f1 = e_fa + e_rh
let e_last = e_c1
if e_r1 gt e_last
  let e_last = e_r1
end
let e_tend = e_last + e_settle
alter @vclk[pwl] = [ %{clock} $&e_c0 0 $&e_c1 $&vdd ]
alter @vrb1[pwl] = [ 0 $&vdd $&e_f0 $&vdd $&e_f1 0 ]
alter @vrb2[pwl] = [ 0 0 $&e_r0 0 $&e_r1 $&vdd ]
tran %{tstep} $&e_tend 0 $&tmax
let e_tlast = time[length(time)-1]
if e_tlast lt (e_tend * (1 - 1e-5))
  echo "kisetta_error %{search} transient stopped at $&e_tlast before $&e_tend"
  quit
end
* every history starts in operation: the stored-value net holds Q high when
* RESET_B starts to fall
let e_tq0 = e_f0
meas tran e_q0 find v(xdut.%{state_net}) at=$&e_tq0
if abs(e_q0 - vdd) gt (0.1 * vdd)
  echo "kisetta_error %{search} the stored-value net holds $&e_q0 V when RESET_B starts to fall, not the stored $&vdd V"
  quit
end
* the reset spans the clock edge: asserted before it, and still low at it
* where the release comes after it
if e_fa ge e_tclk
  echo "kisetta_error %{search} RESET_B is asserted at $&e_fa, after the clock edge at $&e_tclk"
  quit
end
meas tran e_rbclk find v(rb) at=$&e_tclk
if (e_lead lt 0) * (e_rbclk gt (0.5 * vdd))
  echo "kisetta_error %{search} RESET_B is at $&e_rbclk V at the clock edge, before its release"
  quit
end
* a reset held past its assertion ramp has cleared the stored-value net before
* the first of the two judged edges; the shortest reset may still be clearing
if e_short lt 0.5
  let e_tq0 = e_r0
  if e_c0 lt e_tq0
    let e_tq0 = e_c0
  end
  meas tran e_q0 find v(xdut.%{state_net}) at=$&e_tq0
  if abs(e_q0 - e_rail) gt (0.1 * vdd)
    echo "kisetta_error %{search} the stored-value net holds $&e_q0 V before the first edge, not the cleared $&e_rail V"
    quit
  end
end
