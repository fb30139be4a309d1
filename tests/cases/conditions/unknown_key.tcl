# Test case: operating conditions with a key the design does not have
unit_current_ua  20
load_ohm         1000
load_ff          200
sample_rate_mhz  200
supply_v         3.3
