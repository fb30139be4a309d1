# Test case: a total width that is on the grid but splits into fingers that are not.
record 1 kit sky130A
device m1 nfet_g5v0d10v5 w 8.005 l 4 nf 2
