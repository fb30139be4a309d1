# Test case: a record line that names no kit.
record 1
device m1 nfet_g5v0d10v5 w 8 l 4 nf 2
