divider without done line
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
let vout = v(out)
echo "vout = $&vout"
.endc
.end
