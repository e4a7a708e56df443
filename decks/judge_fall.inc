let e_in = (time ge e_tclk) * (v(q) le 0.1 * vdd)
let e_tf = vecmin(time + 1 - e_in)
let e_tail = vecmax(v(q) - 10 * (time lt e_tf))
let e_ok = (e_vj le 0.5 * vdd) * (e_tf lt 0.5) * (e_tail le 0.1 * vdd)
let e_fig = (0.5 * vdd - e_vj) / (0.5 * vdd)
