* Test case: a SPICE deck given where a limits file belongs.
V1 a 0 1.8
R1 a 0 1k
.op
.end
