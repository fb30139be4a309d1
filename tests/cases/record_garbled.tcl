# Test case: a record cut off in the middle of a line.
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device m1 nfet_g5v0d10v5 w 8 l 4 nf 2
device switch nfet_01v8 w {2 l 0.15
