# Test case: an instance line with a garbled width, for the end of a complete record
instance 7 m1 w 4.5.5
