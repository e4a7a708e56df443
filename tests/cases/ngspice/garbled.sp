garbled figure
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
echo "vout = 0.75.1"
echo "kisetta_done"
.endc
.end
