unknown dot command
v1 in 0 1
r1 in 0 1k
.foo bar
.control
op
echo "kisetta_done"
.endc
.end
