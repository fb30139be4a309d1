# Written by nascent-sizer bgr size from signoff/bgr.limits.toml, design/bgr/margins.tcl and design/bgr/characterisation.rst; do not edit
record 1 kit sky130A block bgr

# the core: PTAT weight at tt and 27 C, Q1's current, R1 and R2 drawn at 25 C on the typical sheet
core target_ua 20.000 weight 0.0510 diode_ua 1.0200 r1_kohm 53.6218 r2_kohm 36.0095
unit res_xhigh_po w 6 l 39.9 kohm 13.4055 r1_units 4 r2_units 2.686
trim bits 6 step_pct 0.7619 range_pct 24

# one sigma from the kit's mismatch coefficients: R1 0.150%, R2 0.183%, Q1 against Q2 0.0593 mV, amplifier pair 1.897 mV
# The iref row's budget at every corner (%): R2's trim at 27 C; at each end the temperature bow with
# tt's resistor TC, the process part of the corner's TC and 3 sigma of mismatch; half a trim step and
# the line row, both taken whole; the lowest and highest IREF that these give, and the margin to the row
budget tt       trim_r2_pct -0.000 bow_m40 -2.318 tc_m40 0.000 mismatch_m40 0.136 bow_125 -1.685 tc_125 0.000 mismatch_125 0.305 half_step 0.381 line 0.500 low -3.335 high 0.881 margin 0.665
budget ss_hot   trim_r2_pct -13.555 bow_m40 -2.103 tc_m40 -0.858 mismatch_m40 0.124 bow_125 -2.166 tc_125 2.010 mismatch_125 0.289 half_step 0.381 line 0.500 low -3.965 high 1.014 margin 0.035
budget ss_cold  trim_r2_pct -13.555 bow_m40 -2.103 tc_m40 -0.858 mismatch_m40 0.124 bow_125 -2.166 tc_125 2.010 mismatch_125 0.289 half_step 0.381 line 0.500 low -3.965 high 1.014 margin 0.035
budget ff_hot   trim_r2_pct 18.632 bow_m40 -2.612 tc_m40 0.867 mismatch_m40 0.151 bow_125 -1.033 tc_125 -1.953 mismatch_125 0.336 half_step 0.381 line 0.500 low -4.203 high 0.881 margin -0.203
budget ff_cold  trim_r2_pct 18.632 bow_m40 -2.612 tc_m40 0.867 mismatch_m40 0.151 bow_125 -1.033 tc_125 -1.953 mismatch_125 0.336 half_step 0.381 line 0.500 low -4.203 high 0.881 margin -0.203
budget sf       trim_r2_pct -0.292 bow_m40 -2.315 tc_m40 0.000 mismatch_m40 0.136 bow_125 -1.716 tc_125 0.000 mismatch_125 0.306 half_step 0.381 line 0.500 low -3.332 high 0.881 margin 0.668
budget fs       trim_r2_pct 0.110 bow_m40 -2.317 tc_m40 0.000 mismatch_m40 0.136 bow_125 -1.675 tc_125 0.000 mismatch_125 0.305 half_step 0.381 line 0.500 low -3.334 high 0.881 margin 0.666
# R2's trim at every corner lies inside the trim's range of 25.3% either way
# the budget does not close at ff_hot (-0.203% short), ff_cold (-0.203% short); no curvature correction is added yet
