# Test case: a switch 5 nm shorter than the kit's minimum length.
record 1 kit sky130A
device switch nfet_01v8 w 2 l 0.145 nf 1
