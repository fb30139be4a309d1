# Test case: a thick-oxide cascode 5 nm shorter than its kit minimum of 0.5 um.
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device cascode nfet_g5v0d10v5 w 2 l 0.495 nf 1
device keepalive nfet_g5v0d10v5 w 0.5 l 8 nf 1
