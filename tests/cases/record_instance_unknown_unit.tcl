# Test case: an instance line with unit 16, past the array's 15, for the end of a complete record
instance 16 m1 w 4.55
