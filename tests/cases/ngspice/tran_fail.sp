runaway source
v1 in 0 pulse(0 1 1n 1f 1f 1n 2n)
r1 in out 1k
c1 out 0 1p
b1 0 out i = 1e3*exp(1e4*v(out))
.options itl4=2
.control
tran 1p 5n
echo "kisetta_done"
.endc
.end
