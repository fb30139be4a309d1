# Test case: a switch width off the 5 nm grid.
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device switch nfet_01v8 w 2.003 l 0.15 nf 1
