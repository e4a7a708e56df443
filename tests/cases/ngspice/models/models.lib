* two sections, the walk follows both
.lib typ
.include corners/typ.inc
.endl typ

.lib slow
.include 'corners/slow.inc'
.LIB models.lib typ
.endl slow
