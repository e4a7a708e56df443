* search %{search}
let b_pass = %{pass_end}
let b_fail = %{fail_end}
let b_plim = %{pass_limit}
let b_flim = %{fail_limit}
let b_dir = 1
if b_plim lt b_flim
  let b_dir = -1
end

* a start bracket that crosses a limit is moved back inside, keeping its width
let b_width = abs(b_pass - b_fail)
if (b_fail - b_flim) * b_dir lt 0
  let b_fail = b_flim
  let b_pass = b_flim + b_dir * b_width
end
if (b_pass - b_plim) * b_dir gt 0
  let b_pass = b_plim
  let b_fail = b_plim - b_dir * b_width
end
if (b_fail - b_flim) * b_dir lt 0
  let b_fail = b_flim
end
if (b_pass - b_fail) * b_dir le 0
  echo "kisetta_error %{search} bracket starts empty, pass $&b_pass fail $&b_fail"
  quit
end

let b_fpass = 0
let b_ffail = 0
let b_phase = 0
let b_failseen = 0
let b_misses = 0
let b_k = 0
let b_nsec = 0
let b_last = 0
let b_valid = 0
let b_w0 = 0
while 1
  let b_width = abs(b_pass - b_fail)
  if b_phase eq 2
    if b_width le %{resolution}
      let b_valid = 1
      break
    end
    if b_k ge %{max_steps}
      echo "kisetta_error %{search} step cap %{max_steps} reached with the bracket $&b_width s wide"
      quit
    end

    * two steps that together failed to halve the bracket are followed by a midpoint
    let b_mode = %{secant}
    if b_nsec ge 2
      if b_width gt (0.5 * b_w0)
        let b_mode = 0
      end
      let b_nsec = 0
      let b_w0 = b_width
    end

    * a bracket within twice the resolution closes at its midpoint
    if b_width le (2 * %{resolution})
      let b_mode = 0
    end

    * regula falsi on the figure, placed just past the predicted root on the
    * side of the farther end, so an accurate guess closes the bracket next step;
    * where both ends lie inside the band the figure's inverse hyperbolic tangent
    * is used, because it follows the timing of the output edge almost linearly
    if b_mode eq 1
      let b_mode = 0
      if b_fpass gt 0
        if b_ffail lt 0
          let b_mode = 1
        end
      end
    end
    if b_mode eq 1
      let b_gp = b_fpass
      let b_gf = b_ffail
      if abs(b_fpass) lt %{band}
        if abs(b_ffail) lt %{band}
          let b_gp = 0.5 * ln((1 + b_fpass) / (1 - b_fpass))
          let b_gf = 0.5 * ln((1 + b_ffail) / (1 - b_ffail))
        end
      end
      let b_r = b_fail + (b_pass - b_fail) * b_gf / (b_gf - b_gp)
      if abs(b_r - b_fail) gt abs(b_pass - b_r)
        let b_x = b_r - b_dir * %{offset}
      else
        let b_x = b_r + b_dir * %{offset}
      end
      if (b_x - b_fail) * b_dir lt %{margin}
        let b_x = b_fail + b_dir * %{margin}
      end
      if (b_pass - b_x) * b_dir lt %{margin}
        let b_x = b_pass - b_dir * %{margin}
      end
      let b_nsec = b_nsec + 1
    else
      let b_x = (b_pass + b_fail) / 2
      let b_nsec = 0
      let b_w0 = b_width / 2
    end
  end
  if b_phase eq 0
    let b_x = b_pass
  end
  if b_phase eq 1
    let b_x = b_fail
  end

  let e_ts = %{setup_skew}
  let e_th = %{hold_skew}
%{evaluate}
  if abs(e_fig) gt 3
    echo "kisetta_error %{search} figure $&e_fig at $&b_x is outside the rails"
    quit
  end
  if abs(e_fig) le 3
  else
    echo "kisetta_error %{search} figure at $&b_x is not a number"
    quit
  end

  let b_g = e_fig

  * a step moves one end; Illinois halves the figure of an end kept twice
  if b_phase eq 2
    if e_ok eq 1
      let b_pass = b_x
      let b_fpass = b_g
      if b_last eq 1
        let b_ffail = b_ffail / 2
      end
      let b_last = 1
    else
      let b_fail = b_x
      let b_ffail = b_g
      if b_last eq -1
        let b_fpass = b_fpass / 2
      end
      let b_last = -1
    end
    let b_k = b_k + 1
  end

  * a failing end that passes becomes the passing end, and the bracket doubles
  if b_phase eq 1
    if e_ok eq 1
      if (b_fail - b_flim) * b_dir le 1e-16
        echo "kisetta_error %{search} bracket never valid: the failing limit passes after $&b_misses misses"
        quit
      end
      let b_grow = 2 * abs(b_pass - b_fail)
      let b_pass = b_fail
      let b_fpass = b_g
      let b_fail = b_fail - b_dir * b_grow
      if (b_fail - b_flim) * b_dir lt 0
        let b_fail = b_flim
      end
      let b_misses = b_misses + 1
    else
      let b_ffail = b_g
      let b_phase = 2
      let b_w0 = abs(b_pass - b_fail)
    end
  end

  * a passing end that fails becomes the failing end, and the bracket doubles
  if b_phase eq 0
    if e_ok eq 1
      let b_fpass = b_g
      let b_phase = 1
      if b_failseen eq 1
        let b_phase = 2
        let b_w0 = abs(b_pass - b_fail)
      end
    else
      if (b_plim - b_pass) * b_dir le 1e-16
        echo "kisetta_error %{search} bracket never valid: the passing limit fails after $&b_misses misses"
        quit
      end
      let b_grow = 2 * abs(b_pass - b_fail)
      let b_fail = b_pass
      let b_ffail = b_g
      let b_failseen = 1
      let b_pass = b_pass + b_dir * b_grow
      if (b_pass - b_plim) * b_dir gt 0
        let b_pass = b_plim
      end
      let b_misses = b_misses + 1
    end
  end
  if b_misses gt %{max_misses}
    echo "kisetta_error %{search} bracket never valid after $&b_misses misses"
    quit
  end
end
echo "%{search}_pass = $&b_pass"
echo "%{search}_fail = $&b_fail"
echo "%{search}_valid = $&b_valid"
echo "%{search}_misses = $&b_misses"
echo "%{search}_steps = $&b_k"
let b_width = abs(b_pass - b_fail)
echo "%{search}_width = $&b_width"
let %{result} = b_pass
