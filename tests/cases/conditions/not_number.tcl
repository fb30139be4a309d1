# Test case: operating conditions with a unit current that is not a number
unit_current_ua  2O
load_ohm         1000
load_ff          200
sample_rate_mhz  200
