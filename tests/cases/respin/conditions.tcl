# Test case: the operating conditions of the second specification

unit_current_ua  15
load_ohm         1200
load_ff          150
sample_rate_mhz  200
