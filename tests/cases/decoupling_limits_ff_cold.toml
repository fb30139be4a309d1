# The ff_cold corner of the specification and its settling row

kind = "analog"
kit = "sky130"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"
params = {vddl = 1.95}

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 2.5
unit = "ns"
cell = "dac"
