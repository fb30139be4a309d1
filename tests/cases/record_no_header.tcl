# Test case: device lines without the record line.
device m1 nfet_g5v0d10v5 w 8 l 4 nf 2
