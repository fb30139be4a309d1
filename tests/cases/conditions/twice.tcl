# Test case: operating conditions that give the unit current twice
unit_current_ua  20
load_ohm         1000
load_ff          200
sample_rate_mhz  200
unit_current_ua  40
