# Design margins whose narrowest M1 gives bias_n a width below the kit's minimum

# current source M1
sigma_target_pct  0.9
headroom_v        0.1
ratio_pct         1.0
m1_lengths        {3 3.5 4 4.5 5 5.5 6}
m1_widths         {1 12 0.5}
m1_fingers        2
bias_fraction     0.25

# Monte Carlo confirmation at every corner
confirm_copies    40
confirm_band      {0.75 1.3}
seed              1

# matching fit of nfet_g5v0d10v5
fit_sizes         {{1 1} {2 2} {4 4}}
fit_copies        100
fit_tolerance_pct 10
