* recovery searches set e_ts and removal searches e_th, the other staying 0,
* so the lead of RESET_B's 50% point over CLK's is the recovery skew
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
let e_last = e_c1
if e_r1 gt e_last
  let e_last = e_r1
end
let e_tend = e_last + e_settle
* CLK pulses once while RESET_B holds the flop cleared, or stays low through the reset
if e_pulse gt 0.5
  alter @vclk[pwl] = [ 0 0 $&e_a0 0 $&e_a1 $&vdd $&e_b0 $&vdd $&e_b1 0 $&e_c0 0 $&e_c1 $&vdd ]
else
  alter @vclk[pwl] = [ 0 0 $&e_c0 0 $&e_c1 $&vdd ]
end
alter @vrb[pwl] = [ 0 0 $&e_r0 0 $&e_r1 $&vdd ]
tran %{tstep} $&e_tend 0 $&tmax
let e_tlast = time[length(time)-1]
if e_tlast lt (e_tend * (1 - 1e-5))
  echo "kisetta_error %{search} transient stopped at $&e_tlast before $&e_tend"
  quit
end
* Q is gated by RESET_B, so the cleared state is read on the stored-value net, before
* the first of the two edges: once CLK rises with RESET_B low, the slave briefly takes
* the master's D until the master's reset path acts
let e_tq0 = e_r0
if e_c0 lt e_tq0
  let e_tq0 = e_c0
end
meas tran e_q0 find v(xdut.%{state_net}) at=$&e_tq0
if abs(e_q0 - e_rail) gt (0.1 * vdd)
  echo "kisetta_error %{search} the stored-value net holds $&e_q0 V before the first edge, not the cleared $&e_rail V"
  quit
end
