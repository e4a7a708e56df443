* search %{search}
let b_pass = %{pass_end}
let b_fail = %{fail_end}
let b_width = abs(b_pass - b_fail)
let b_dir = (b_pass - b_fail) / b_width
let b_steps = ceil(ln(b_width / %{resolution}) / ln(2))
if b_steps gt %{max_steps}
  let b_steps = %{max_steps}
end
if b_steps lt 1
  let b_steps = 1
end
let b_shifts = 0
let b_phase = 0
let b_k = 0
let b_valid = 0
let b_failseen = 0
while 1
  let b_x = b_pass
  if b_phase eq 1
    let b_x = b_fail
  end
  if b_phase eq 2
    let b_x = (b_pass + b_fail) / 2
  end
  let e_ts = %{setup_skew}
  let e_th = %{hold_skew}
%{evaluate}
  if b_phase eq 2
    if e_ok eq 1
      let b_pass = b_x
    else
      let b_fail = b_x
    end
    let b_k = b_k + 1
    if b_k ge b_steps
      let b_valid = 1
      break
    end
  end
  if b_phase eq 1
    if e_ok eq 1
      let b_pass = b_fail
      let b_fail = b_fail - b_dir * b_width
      let b_shifts = b_shifts + 1
    else
      let b_phase = 2
    end
  end
  if b_phase eq 0
    if e_ok eq 1
      let b_phase = 1
      if b_failseen eq 1
        let b_phase = 2
      end
    else
      let b_fail = b_pass
      let b_pass = b_pass + b_dir * b_width
      let b_shifts = b_shifts + 1
      let b_failseen = 1
    end
  end
  if b_shifts gt %{max_shifts}
    break
  end
end
echo "%{search}_pass = $&b_pass"
echo "%{search}_fail = $&b_fail"
echo "%{search}_valid = $&b_valid"
echo "%{search}_shifts = $&b_shifts"
if b_valid eq 0
  echo "kisetta_error %{search} bracket never valid after $&b_shifts shifts"
  quit
end
let %{result} = b_pass
