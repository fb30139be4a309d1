# Written by nascent-sizer size from signoff/dac.limits.toml, design/conditions.tcl, design/margins.tcl and design/devices.tcl; do not edit
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200

# current source, and the bias branch that copies it at 0.25 of its width
device m1     nfet_g5v0d10v5 w 7.5 l 3.5 nf 2
device bias_n nfet_g5v0d10v5 w 1.875 l 3.5 nf 1

# the other devices as design/devices.tcl gives them, with the switch, the cascode and the
# diodes that set VCASC and VDRV as sized
# unit cell and reference slot
device switch      nfet_01v8      w 2.25 l 0.15 nf 1
device cascode     nfet_g5v0d10v5 w 2    l 0.5  nf 1
device keepalive   nfet_g5v0d10v5 w 0.5  l 8    nf 1
device buf_n       nfet_01v8      w 0.42 l 0.15 nf 1
device buf_p       pfet_01v8      w 0.84 l 0.15 nf 1
device drv_n       nfet_01v8      w 0.42 l 0.15 nf 1
device drv_p       pfet_01v8      w 0.84 l 0.15 nf 1

# VCASC generator
device bias_p      pfet_g5v0d10v5 w 4    l 1    nf 1
device vcasc_n     nfet_g5v0d10v5 w 1    l 6    nf 1
device vcasc_cap   nfet_g5v0d10v5 w 40   l 10   nf 4

# VDRV generator
device vdrv_level  nfet_g5v0d10v5 w 1    l 5    nf 1
device vdrv_follow nfet_g5v0d10v5 w 4    l 0.5  nf 1
device vdrv_load   res_xhigh_po_0p35 w 0.35 l 25   nf 1
device vdrv_cap    nfet_01v8      w 20   l 10   nf 2

# VBN decoupling
device vbn_cap     nfet_01v8      w 40   l 10   nf 4

# matching fit at tt: A_VT 8.467 mV um from 300 draws (the kit's model: 8.200 mV um)
# Monte Carlo: each corner draws with seed 1 plus its place in the limits file (from 0); measured
# over predicted sigma, pooled over the corners: 0.982, within 0.88 ... 1.13
# per corner: gm/I of M1 (1/V), sigma(I)/I predicted and from 100 Monte Carlo copies (%),
# M1's VDS and VDSAT (V), one unit's current over IREF with OUTP at AVDD - 0.3 V
predicted tt      gm_id 4.234 sigma_pct 0.700 mc_sigma_pct 0.675 vds 0.515 vdsat 0.347 ratio 1.0061
predicted ss_hot  gm_id 3.261 sigma_pct 0.539 mc_sigma_pct 0.589 vds 0.569 vdsat 0.443 ratio 1.0067
predicted ss_cold gm_id 5.069 sigma_pct 0.838 mc_sigma_pct 0.887 vds 0.388 vdsat 0.285 ratio 1.0084
predicted ff_hot  gm_id 3.383 sigma_pct 0.559 mc_sigma_pct 0.513 vds 0.677 vdsat 0.435 ratio 1.0047
predicted ff_cold gm_id 5.273 sigma_pct 0.871 mc_sigma_pct 0.826 vds 0.486 vdsat 0.279 ratio 1.0056
predicted sf      gm_id 4.284 sigma_pct 0.708 mc_sigma_pct 0.670 vds 0.561 vdsat 0.345 ratio 1.0041
predicted fs      gm_id 4.155 sigma_pct 0.687 mc_sigma_pct 0.644 vds 0.467 vdsat 0.349 ratio 1.0094
# with the switches, cascode and bias as sized: M1's VDS over VDSAT, VBN, VCASC and VDRV (V), the on
# switch's drop and overdrive (V), one unit stepping into a fifteenth of the load: settling (ns) and
# the largest switch pair in DC and through both steps (V), and a unit's rout at AVDD - 0.3 V (Mohm)
predicted tt      headroom 0.173 vbn 1.231 vcasc 1.660 vdrv 1.529 von 0.030 overdrive 0.188 settle_ns 0.915 vmax_v 1.673 rout_mohm 20.5
predicted ss_hot  headroom 0.140 vbn 1.243 vcasc 1.783 vdrv 1.577 von 0.046 overdrive 0.206 settle_ns 0.974 vmax_v 1.718 rout_mohm 17.9
predicted ss_cold headroom 0.114 vbn 1.265 vcasc 1.621 vdrv 1.486 von 0.022 overdrive 0.199 settle_ns 0.951 vmax_v 1.627 rout_mohm 12.2
predicted ff_hot  headroom 0.239 vbn 1.187 vcasc 1.728 vdrv 1.576 von 0.047 overdrive 0.175 settle_ns 0.906 vmax_v 1.713 rout_mohm 33.3
predicted ff_cold headroom 0.202 vbn 1.214 vcasc 1.567 vdrv 1.473 von 0.022 overdrive 0.160 settle_ns 0.876 vmax_v 1.614 rout_mohm 19.3
predicted sf      headroom 0.220 vbn 1.178 vcasc 1.606 vdrv 1.488 von 0.040 overdrive 0.144 settle_ns 0.892 vmax_v 1.620 rout_mohm 32.3
predicted fs      headroom 0.121 vbn 1.285 vcasc 1.717 vdrv 1.567 von 0.024 overdrive 0.234 settle_ns 0.944 vmax_v 1.725 rout_mohm 12.8
# the same point's currents from AVDD (uA): the bias's branches through the mirror's diode,
# into VCASC, into the follower's gate and through the VDRV follower, and the keep-alive
# currents of the unit that is on, on its on and off sides
predicted tt      i_mirror_ua 4.754 i_vcasc_ua 4.900 i_vgate_ua 4.474 i_follower_ua 8.300 keep_on_ua 0.523 keep_off_ua 0.528
predicted ss_hot  i_mirror_ua 4.645 i_vcasc_ua 4.684 i_vgate_ua 4.052 i_follower_ua 7.458 keep_on_ua 0.484 keep_off_ua 0.489
predicted ss_cold i_mirror_ua 4.602 i_vcasc_ua 4.614 i_vgate_ua 3.916 i_follower_ua 7.033 keep_on_ua 0.438 keep_off_ua 0.444
predicted ff_hot  i_mirror_ua 4.908 i_vcasc_ua 5.211 i_vgate_ua 4.914 i_follower_ua 10.237 keep_on_ua 0.607 keep_off_ua 0.611
predicted ff_cold i_mirror_ua 4.899 i_vcasc_ua 5.154 i_vgate_ua 4.794 i_follower_ua 9.411 keep_on_ua 0.580 keep_off_ua 0.585
predicted sf      i_mirror_ua 4.843 i_vcasc_ua 4.972 i_vgate_ua 4.626 i_follower_ua 8.080 keep_on_ua 0.569 keep_off_ua 0.574
predicted fs      i_mirror_ua 4.686 i_vcasc_ua 4.850 i_vgate_ua 4.317 i_follower_ua 8.744 keep_on_ua 0.481 keep_off_ua 0.488
