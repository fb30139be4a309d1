# Targets and margins of the bandgap's sizer, which the specification leaves to the design

# PTAT weights tried: first, last and step
weight_grid     {0.02 0.15 0.0005}

# the ends of the iref row that the weight balances (C)
ends            {-40 125}

# binary trim on R2, and the IREF range it covers either way (%)
trim_bits       6
trim_range_pct  24

# R1 in units of res_xhigh_po at unit_w (um); R2 in units of the same value. The units are wide
# because the R2s' mismatch sets most of the core's offset between its sides, which leaves a draw
# without a working point: on the iref bench at tt and 27 C, seeds 1 to 12, 4 draws failed at 2 um
# and 1 at 6 um.
r1_units        4
unit_w          6

# the amplifier's pfet_g5v0d10v5 input pair (um), whose offset adds to dVBE
pair_w          20
pair_l          4
