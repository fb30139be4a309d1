# Test case: a limits file with rows but no corners.
kind = "analog"
kit = "sky130"
