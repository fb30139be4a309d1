# Targets and margins of the bandgap's sizer, which the specification leaves to the design

# PTAT weights tried: first, last and step
weight_grid     {0.02 0.15 0.0005}

# the ends of the iref row that the weight balances (C)
ends            {-40 125}

# binary trim on R2, and the IREF range it covers either way (%)
trim_bits       6
trim_range_pct  24

# R1 in units of res_xhigh_po at unit_w (um); R2 in units of the same value
r1_units        4
unit_w          2

# the amplifier's pfet_g5v0d10v5 input pair (um), whose offset adds to dVBE
pair_w          20
pair_l          4
