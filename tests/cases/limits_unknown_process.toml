# a corner whose process the kit does not have
kind = "analog"
kit = "sky130"

[[corner]]
name = "odd"
process = "nokit"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[spec]]
name = "rout"
figure = "rout.rout_mohm"
min = 2
unit = "Mohm"
cell = "dac"
about = "output resistance of one switched-on unit cell with its output held at the output common mode"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 2.5
unit = "ns"
cell = "dac"
about = "from the 50% point of the input edge to within 1/2 LSB of the final differential output, the slower of the steps from code 0 to 15 and from 15 to 0, 1 kohm and 200 fF per side"

[[spec]]
name = "switch_oxide"
figure = "oxide.vmax_v"
max = 1.95
unit = "V"
cell = "dac"
about = "largest of |VGS|, |VGD|, |VDS|, |VGB|, |VDB| and |VSB| of any thin-oxide switch, over the 16 codes in DC and through full-scale steps in both directions"

[[spec]]
name = "unit_mismatch"
figure = "mismatch.dev_pct"
statistic = "sigma"
samples = 40
max = 1.1
unit = "%"
cell = "dac"
about = "deviation of the current of cell 1, next to the centre, from the mean of the 15 cells, 40 fixed-seed samples"
