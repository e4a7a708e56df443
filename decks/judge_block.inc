let e_dep = vecmax(abs(v(q) - e_rail) * (time ge e_tclk))
let e_ok = (e_dep le 0.1 * vdd)
* the figure is the margin of Q's largest departure from its old rail over the
* window in half swings, so its sign agrees with the pass rule
let e_fig = (0.1 * vdd - e_dep) / (0.5 * vdd)
