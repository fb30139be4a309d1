# A limits file with a corner and no switch_oxide row

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[spec]]
name = "full_scale"
figure = "fullscale.ifs_ua"
min = 285
max = 315
unit = "uA"
cell = "dac"
