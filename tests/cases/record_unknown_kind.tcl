# Test case: a device kind the netlister does not draw.
record 1 kit sky130A
device m1 nfet_g5v0d10v5_lvt w 8 l 4 nf 2
