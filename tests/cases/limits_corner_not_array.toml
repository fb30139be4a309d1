# Test case: a limits file whose corner key is a number, not an array of tables.
kind = "analog"
corner = 3
