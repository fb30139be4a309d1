# A settling row whose maximum is not a number

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = "soon"
unit = "ns"
cell = "dac"
