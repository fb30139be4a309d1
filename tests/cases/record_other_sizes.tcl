# Test case: a complete record in which every size differs from the design's, for the netlister.
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device m1      nfet_g5v0d10v5 w 9.1  l 4.35 nf 1
device switch  nfet_01v8      w 1.23 l 0.18 nf 1
device cascode nfet_g5v0d10v5 w 2.45 l 0.6  nf 1
device keepalive nfet_g5v0d10v5 w 0.5 l 8 nf 1
device buf_n   nfet_01v8      w 0.52 l 0.16 nf 1
device buf_p   pfet_01v8      w 0.93 l 0.17 nf 1
device drv_n   nfet_01v8      w 0.61 l 0.19 nf 1
device drv_p   pfet_01v8      w 1.07 l 0.21 nf 1
device bias_n     nfet_g5v0d10v5 w 2.2  l 4.1 nf 1
device bias_p     pfet_g5v0d10v5 w 4.4  l 1.2 nf 1
device vcasc_n    nfet_g5v0d10v5 w 1.1  l 6.5 nf 1
device vcasc_cap  nfet_g5v0d10v5 w 33   l 9   nf 3
device vdrv_level  nfet_g5v0d10v5 w 1.3  l 5.5 nf 1
device vdrv_follow nfet_g5v0d10v5 w 3.7  l 0.7 nf 1
device vdrv_load   res_xhigh_po_0p35 w 0.35 l 27.5 nf 1
device vdrv_cap    nfet_01v8      w 21   l 9.5 nf 2
device vbn_cap     nfet_01v8      w 36   l 9.5 nf 4
