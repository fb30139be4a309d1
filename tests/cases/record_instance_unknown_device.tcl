# Test case: an instance line with a bias device, which a unit cell does not hold, for the end of a complete record
instance 7 bias_p w 4
