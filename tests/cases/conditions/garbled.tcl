# Test case: operating conditions with a line of three words
unit_current_ua  20 uA
load_ohm         1000
load_ff          200
sample_rate_mhz  200
