figures with repeats
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran vlate find v(out) at=4n
meas tran a_measurement_name_past_twenty find v(out) at=4n
let step = 0
while step < 3
  let probe = 0.25 * step
  echo "probe = $&probe"
  let step = step + 1
end
echo "tdel = $&tdel"
print const.boltz
echo "kisetta_done"
.endc
.end
