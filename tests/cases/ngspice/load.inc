* load network
.inc models/corners/extra.inc
c1 out 0 1p
