# Test case: an instance line with a width off the grid, for the end of a complete record
instance 7 m1 w 4.551
