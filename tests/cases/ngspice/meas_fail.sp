rise that never comes
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran dq trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=1
let status = 0
if dq > 0
  let status = 1
end
echo "status = $&status"
echo "kisetta_done"
.endc
.end
