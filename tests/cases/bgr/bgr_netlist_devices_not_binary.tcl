# Test case: devices of the bandgap whose segment 3 is three units, not twice segment 2

# diodes: Q1 one unit, Q2 this many units, each an instance of its own
diodes pnp_05v5_W3p40L3p40 ratio 8

# mirror, its diode and the cascodes
# The cascode diode's small w / l holds the mirror's drains about 0.8 V under AVDD.
device mirror          pfet_g5v0d10v5 w 24   l 8    nf 4
device mirror_diode    pfet_g5v0d10v5 w 12   l 8    nf 2
device cascode         pfet_g5v0d10v5 w 24   l 1    nf 4
device cascode_diode   pfet_g5v0d10v5 w 1    l 8    nf 1
device cascode_sink    nfet_g5v0d10v5 w 4    l 8    nf 1

# amplifier, its driver of the mirror and about 4.7 pF of compensation on its output
# The driver is 1.2 times the width that matches the load's current density, so that with equal
# inputs, as while the diodes are still off, the loop pushes the current up.
device tail            pfet_g5v0d10v5 w 3    l 8    nf 1
device pair            pfet_g5v0d10v5 w 20   l 4    nf 4
device load            nfet_g5v0d10v5 w 2    l 8    nf 1
device driver          nfet_g5v0d10v5 w 19.2 l 8    nf 4
device compensation    nfet_g5v0d10v5 w 80   l 20   nf 8

# start-up
# The detector's pair is 1.5 to 1 in width, so it calls the core alive once R1 carries about 40%
# of its dVBE (22 mV at tt and 27 C). Its tail and the pull-up are always on, about 1.5 uA each.
device detector_wide   pfet_g5v0d10v5 w 48   l 2    nf 6
device detector_narrow pfet_g5v0d10v5 w 32   l 2    nf 4
device detector_load   nfet_g5v0d10v5 w 20   l 2    nf 2
device detector_tail   pfet_g5v0d10v5 w 0.42 l 20   nf 1
device inverter        nfet_g5v0d10v5 w 2    l 1    nf 1
device pullup          pfet_g5v0d10v5 w 0.42 l 20   nf 1
device buffer_n        nfet_g5v0d10v5 w 1    l 0.5  nf 1
device buffer_p        pfet_g5v0d10v5 w 2    l 0.5  nf 1
device kick            pfet_g5v0d10v5 w 0.42 l 1    nf 1
device kick_limit      pfet_g5v0d10v5 w 0.42 l 20   nf 1

# trim switches and the inverters of the code
device trim_switch     nfet_g5v0d10v5 w 100  l 0.5  nf 10
device trim_inverter_n nfet_g5v0d10v5 w 1    l 0.5  nf 1
device trim_inverter_p pfet_g5v0d10v5 w 2    l 0.5  nf 1

# trim segments on R2, in units of the trim unit
# The unit is short and wide for its small value. trim_centre is the code at which R2 is the
# record's. It sits below the middle because ff needs R2 up by 18.6% and ss down by only 13.6%,
# and R2 at code 0 cannot go lower: IREF's step grows with 1 / R2 squared, and ff's largest step,
# at code 0, must stay under 1%.
trim_unit res_xhigh_po w 7.2 l 3
segment 0 parallel 4
segment 1 parallel 2
segment 2 series 1
segment 3 series 3
segment 4 series 4
segment 5 series 8
trim_centre 28

# operating point at tt, 27 C and 3.3 V, for the benches' nodeset (V)
nodeset ea 0.680 eb 0.680 e2 0.626 vg 1.641 vcp 1.114 x 1.077 d 1.122
