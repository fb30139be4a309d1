# Test case: a record cut off in the middle of a line.
record 1 kit sky130A
device m1 nfet_g5v0d10v5 w 8 l 4 nf 2
device switch nfet_01v8 w {2 l 0.15
