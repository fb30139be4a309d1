# A record whose M1 gives a whole width over two fingers (0.5 um each)
record 1 kit sky130A
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
device m1     nfet_g5v0d10v5 w 1 l 4 nf 2
device bias_n nfet_g5v0d10v5 w 1 l 4 nf 1
device switch  nfet_01v8      w 2    l 0.15 nf 1
device cascode nfet_g5v0d10v5 w 2    l 0.5  nf 1
device keepalive nfet_g5v0d10v5 w 0.5 l 8 nf 1
device buf_n   nfet_01v8      w 0.42 l 0.15 nf 1
device buf_p   pfet_01v8      w 0.84 l 0.15 nf 1
device drv_n   nfet_01v8      w 0.42 l 0.15 nf 1
device drv_p   pfet_01v8      w 0.84 l 0.15 nf 1
device bias_p     pfet_g5v0d10v5 w 4  l 1   nf 1
device vcasc_n    nfet_g5v0d10v5 w 1  l 6   nf 1
device vcasc_cap  nfet_g5v0d10v5 w 40 l 10  nf 4
device vdrv_level  nfet_g5v0d10v5 w 1  l 5   nf 1
device vdrv_follow nfet_g5v0d10v5 w 4  l 0.5 nf 1
device vdrv_load   res_xhigh_po_0p35 w 0.35 l 25 nf 1
device vdrv_cap    nfet_01v8      w 20 l 10  nf 2
device vbn_cap     nfet_01v8      w 40 l 10  nf 4
