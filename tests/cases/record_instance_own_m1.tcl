# Test case: an instance line with unit 7's M1 at half the width of the others, for the end of a complete record
instance 7 m1 w 4.55
