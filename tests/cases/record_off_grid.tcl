# Test case: a switch width off the 5 nm grid.
record 1 kit sky130A
device switch nfet_01v8 w 2.003 l 0.15 nf 1
