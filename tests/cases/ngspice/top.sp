include walk
.include "load.inc"
.lib models/models.lib typ
r1 in out 1k
.control
op
echo "kisetta_done"
.endc
.end
