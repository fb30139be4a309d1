# Test case: a second specification of the output stage, 15 uA units into 1.2 kohm and 150 fF per
# side at 200 MS/s, for the respin flow; the rows but full scale are those of the DAC's own table

kind = "analog"
kit = "sky130"

# Corners
# Analog supply 3.3 V and logic supply 1.8 V, each within 10% (the logic
# supply stops at 1.95 V, the top of the thin-oxide devices' valid range).

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"
params = {vddl = 1.6}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"
params = {vddl = 1.6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "low"
cap = "low"
params = {vddl = 1.95}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"
params = {vddl = 1.95}

[[corner]]
name = "sf"
process = "sf"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "fs"
process = "fs"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

# Binding rows

[[spec]]
name = "full_scale"
figure = "fullscale.ifs_ua"
min = 213.75
max = 236.25
unit = "uA"
cell = "dac"
about = "full-scale differential current, all 15 cells on one side, ideal 15 uA reference"

[[spec]]
name = "unit_mismatch"
figure = "mismatch.dev_pct"
statistic = "sigma"
samples = 40
max = 1.1
unit = "%"
cell = "dac"
about = "deviation of the current of cell 1, next to the centre, from the mean of the 15 cells, 40 fixed-seed samples"

[[spec]]
name = "dnl"
figure = "static.dnl_lsb"
max = 0.25
unit = "LSB"
cell = "dac"
about = "largest magnitude of DNL over the 16 codes, endpoint LSB, 1.2 kohm loads"

[[spec]]
name = "inl"
figure = "static.inl_lsb"
max = 0.25
unit = "LSB"
cell = "dac"
about = "largest magnitude of endpoint INL over the 16 codes, 1.2 kohm loads"

[[spec]]
name = "dnl_mismatch"
figure = "static.dnl_lsb"
samples = 40
max = 0.25
unit = "LSB"
cell = "dac"
about = "the dnl row on every one of 40 fixed-seed mismatch samples"

[[spec]]
name = "inl_mismatch"
figure = "static.inl_lsb"
samples = 40
max = 0.25
unit = "LSB"
cell = "dac"
about = "the inl row on every one of 40 fixed-seed mismatch samples"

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
about = "from the 50% point of the input edge to within 1/2 LSB of the final differential output, the slower of the steps from code 0 to 15 and from 15 to 0, 1.2 kohm and 150 fF per side"

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 40
unit = "dB"
cell = "dac"
about = "in-band SNDR at OSR 6 and 200 MS/s from the extracted unit currents in the behavioural modulator loop"

[[spec]]
name = "sndr_mismatch"
figure = "sndr.sndr_db"
samples = 40
min = 40
unit = "dB"
cell = "dac"
about = "the sndr row on every one of 40 fixed-seed mismatch samples"

[[spec]]
name = "switch_oxide"
figure = "oxide.vmax_v"
max = 1.95
unit = "V"
cell = "dac"
about = "largest of |VGS|, |VGD|, |VDS|, |VGB|, |VDB| and |VSB| of any thin-oxide switch, over the 16 codes in DC and through full-scale steps in both directions"

[[spec]]
name = "sndr_transient"
figure = "system.sndr_db"
min = 40
unit = "dB"
cell = "dac"
about = "in-band SNDR at OSR 6 from a transient of the modulator RTL driving the extracted DAC"

# Stretch rows

[[spec]]
name = "core_area"
figure = "dac.area_um2"
max = 30000
unit = "um2"
stretch = true

[[spec]]
name = "supply_current"
figure = "supply.iavdd_ma"
max = 0.4
unit = "mA"
stretch = true
cell = "dac"
about = "current drawn from the 3.3 V supply by the block and its loads, ideal reference excluded"

[[spec]]
name = "interleave_spur"
figure = "sndr.spur_db"
min = 40
unit = "dB"
stretch = true
cell = "dac"
about = "tone over the spur at fs/2 - fin for a band-edge tone with 1% duty-cycle error on the half-rate clock"
