# Test case: a switch 5 nm shorter than the kit's minimum length.
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device switch nfet_01v8 w 2 l 0.145 nf 1
