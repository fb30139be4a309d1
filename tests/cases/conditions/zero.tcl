# Test case: operating conditions with no load resistance
unit_current_ua  20
load_ohm         0
load_ff          200
sample_rate_mhz  200
