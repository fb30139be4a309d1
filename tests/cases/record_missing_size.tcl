# Test case: the current source has no length.
record 1 kit sky130A
device m1 nfet_g5v0d10v5 w 8 nf 2
