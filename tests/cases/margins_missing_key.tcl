# Design margins with ratio_pct left out

# current source M1
sigma_fraction    0.818
headroom_v        0.1
m1_lengths        {3 3.5 4 4.5 5 5.5 6}
m1_widths         {2 12 0.5}
m1_fingers        2
bias_fraction     0.25

# Monte Carlo confirmation at every corner
confirm_copies    40
confirm_band      {0.75 1.3}
confirm_pooled_band {0.88 1.13}
seed              1

# matching fit of nfet_g5v0d10v5
fit_sizes         {{1 1} {2 2} {4 4}}
fit_copies        100
fit_tolerance_pct 10

# VDRV, from the length of its level diode (um), between the switches' overdrive and their peaks
vdrv_lengths       {3 4 5 6 8}
switch_overdrive_v 0.1

# switches, nfet_01v8 at the kit's least length: widths tried (um) and the largest on-voltage (V)
switch_widths      {0.5 3 0.25}
switch_von_v       0.05

# cascode: W/L pairs (um), the settling target (ns) and rout over the specification's minimum
cascode_sizes      {{2 0.5} {3 0.5} {4 0.5} {2 1} {3 1} {4 1} {4 2} {8 2}}
settle_fraction    0.72
rout_factor        2

# VCASC, from the length of its diode (um), between M1's headroom and the switch peaks
vcasc_lengths      {3 4 5 6 8 10}
oxide_margin_v     0.15

# VBN's kick from the stepping nets
vbn_coupling_ff    5
vbn_kick_lsb       0.1

# where ngspice starts VDRV and VCASC in the sizer's decks (V), near the levels the bias settles at
nodeset_vdrv_v     1.5
nodeset_vcasc_v    1.7
