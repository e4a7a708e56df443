deck that stops itself
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
echo "kisetta_error transient ended at 2n before its stop time"
echo "kisetta_done"
.endc
.end
