let e_in = (time ge e_tclk) * (v(q) ge 0.9 * vdd)
let e_tf = vecmin(time + 1 - e_in)
let e_tail = vecmin(v(q) + 10 * (time lt e_tf))
let e_ok = (e_vj ge 0.5 * vdd) * (e_tf lt 0.5) * (e_tail ge 0.9 * vdd)
let e_fig = (e_vj - 0.5 * vdd) / (0.5 * vdd)
