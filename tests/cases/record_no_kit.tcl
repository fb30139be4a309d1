# Test case: a record line that names no kit.
record 1
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device m1 nfet_g5v0d10v5 w 8 l 4 nf 2
