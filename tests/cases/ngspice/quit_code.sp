quit with status 3
v1 in 0 1
r1 in 0 1k
.control
op
echo "kisetta_done"
quit 3
.endc
.end
