# Test case: a width that is not a number.
record 1 kit sky130A
device m1 nfet_g5v0d10v5 w eight l 4 nf 2
