let e_in = (time ge e_tclk) * (v(q) ge 0.9 * vdd)
let e_tf = vecmin(time + 1 - e_in)
let e_tail = vecmin(v(q) + 10 * (time lt e_tf))
let e_ok = (e_vj ge 0.5 * vdd) * (e_tf lt 0.5) * (e_tail ge 0.9 * vdd)
* the figure is the level margin at the pushout time in half swings; a point
* that fails with a level margin of zero or more takes the least of the three
* margins instead, so the figure's sign always agrees with the pass rule
let e_fig = (e_vj - 0.5 * vdd) / (0.5 * vdd)
if e_ok eq 0
  if e_fig ge 0
    let e_margin = (vecmax(v(q) * (time ge e_tclk)) - 0.9 * vdd) / (0.5 * vdd)
    if e_margin lt e_fig
      let e_fig = e_margin
    end
    let e_margin = (e_tail - 0.9 * vdd) / (0.5 * vdd)
    if e_margin lt e_fig
      let e_fig = e_margin
    end
  end
end
