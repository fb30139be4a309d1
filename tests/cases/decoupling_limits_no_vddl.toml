# A corner without the logic supply's parameter

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 2.5
unit = "ns"
cell = "dac"
