# Test case: a limits file with a corner supply of nan.
kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = nan
temp = 27
