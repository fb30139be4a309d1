# Test case: operating conditions without the load capacitance
unit_current_ua  20
load_ohm         1000
sample_rate_mhz  200
