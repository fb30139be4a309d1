# Hand-filled until the sizer exists. Every size below comes from the hand calculation in "Sizing of the output stage".
record 1 kit sky130A

# unit cell and reference slot
device m1      nfet_g5v0d10v5 w 8    l 4    nf 2
device switch  nfet_01v8      w 2    l 0.15 nf 1
device cascode nfet_g5v0d10v5 w 2    l 0.5  nf 1
device buf_n   nfet_01v8      w 0.42 l 0.15 nf 1
device buf_p   pfet_01v8      w 0.84 l 0.15 nf 1
device drv_n   nfet_01v8      w 0.42 l 0.15 nf 1
device drv_p   pfet_01v8      w 0.84 l 0.15 nf 1

# VCASC generator
device bias_n     nfet_g5v0d10v5 w 2  l 4   nf 1
device bias_p     pfet_g5v0d10v5 w 4  l 1   nf 1
device vcasc_n    nfet_g5v0d10v5 w 1  l 6   nf 1
device vcasc_cap  nfet_g5v0d10v5 w 40 l 10  nf 4

# VDRV generator
device vdrv_level  nfet_g5v0d10v5 w 1  l 5   nf 1
device vdrv_follow nfet_g5v0d10v5 w 4  l 0.5 nf 1
device vdrv_load   res_xhigh_po_0p35 w 0.35 l 25 nf 1
device vdrv_cap    nfet_01v8      w 20 l 10  nf 2

# figures of the hand calculation at each corner (nascent-sizer hand-calc on the schematic)
predicted tt      gm_id 4.09 sigma_pct 0.59 vbn 1.246 ifs_ua 302.1
predicted ss_hot  gm_id 3.14 sigma_pct 0.46 vbn 1.262 ifs_ua 302.4
predicted ss_cold gm_id 4.89 sigma_pct 0.71 vbn 1.279 ifs_ua 302.9
predicted ff_hot  gm_id 3.27 sigma_pct 0.47 vbn 1.206 ifs_ua 301.6
predicted ff_cold gm_id 5.10 sigma_pct 0.74 vbn 1.227 ifs_ua 301.9
predicted sf      gm_id 4.14 sigma_pct 0.60 vbn 1.194 ifs_ua 301.4
predicted fs      gm_id 4.00 sigma_pct 0.58 vbn 1.300 ifs_ua 303.3
