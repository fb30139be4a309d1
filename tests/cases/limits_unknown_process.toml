# a corner whose process the kit does not have
kind = "analog"
kit = "sky130"

[[corner]]
name = "odd"
process = "nokit"
vdd = 3.3
temp = 27
params = {vddl = 1.8}
