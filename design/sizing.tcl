# Written by nascent-sizer size from signoff/dac.limits.toml, design/margins.tcl and design/devices.tcl; do not edit
record 1 kit sky130A

# current source, and the bias branch that copies it at 0.25 of its width
device m1     nfet_g5v0d10v5 w 7.5 l 3.5 nf 2
device bias_n nfet_g5v0d10v5 w 1.875 l 3.5 nf 1

# devices the sizer does not size yet, as design/devices.tcl gives them
# unit cell and reference slot
device switch  nfet_01v8      w 2    l 0.15 nf 1
device cascode nfet_g5v0d10v5 w 2    l 0.5  nf 1
device buf_n   nfet_01v8      w 0.42 l 0.15 nf 1
device buf_p   pfet_01v8      w 0.84 l 0.15 nf 1
device drv_n   nfet_01v8      w 0.42 l 0.15 nf 1
device drv_p   pfet_01v8      w 0.84 l 0.15 nf 1

# VCASC generator
device bias_p     pfet_g5v0d10v5 w 4  l 1   nf 1
device vcasc_n    nfet_g5v0d10v5 w 1  l 6   nf 1
device vcasc_cap  nfet_g5v0d10v5 w 40 l 10  nf 4

# VDRV generator
device vdrv_level  nfet_g5v0d10v5 w 1  l 5   nf 1
device vdrv_follow nfet_g5v0d10v5 w 4  l 0.5 nf 1
device vdrv_load   res_xhigh_po_0p35 w 0.35 l 25 nf 1
device vdrv_cap    nfet_01v8      w 20 l 10  nf 2

# matching fit at tt: A_VT 7.878 mV um from 300 draws (the kit's model: 8.200 mV um)
# per corner: gm/I of M1 (1/V), sigma(I)/I predicted and from 40 Monte Carlo copies (%),
# M1's VDS and VDSAT (V), one unit's current over IREF with OUTP at AVDD - 0.3 V
predicted tt      gm_id 4.235 sigma_pct 0.651 mc_sigma_pct 0.753 vds 0.518 vdsat 0.347 ratio 1.0064
predicted ss_hot  gm_id 3.263 sigma_pct 0.502 mc_sigma_pct 0.596 vds 0.572 vdsat 0.443 ratio 1.0070
predicted ss_cold gm_id 5.071 sigma_pct 0.780 mc_sigma_pct 0.894 vds 0.390 vdsat 0.285 ratio 1.0088
predicted ff_hot  gm_id 3.384 sigma_pct 0.520 mc_sigma_pct 0.615 vds 0.680 vdsat 0.435 ratio 1.0049
predicted ff_cold gm_id 5.274 sigma_pct 0.811 mc_sigma_pct 0.924 vds 0.488 vdsat 0.279 ratio 1.0059
predicted sf      gm_id 4.285 sigma_pct 0.659 mc_sigma_pct 0.760 vds 0.563 vdsat 0.345 ratio 1.0043
predicted fs      gm_id 4.158 sigma_pct 0.639 mc_sigma_pct 0.741 vds 0.470 vdsat 0.349 ratio 1.0098
