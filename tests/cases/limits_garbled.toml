# Test case: a limits file whose corner table is cut off.
kind = "analog"
[[corner]
name = "tt"
