Sizing of the output stage
==========================

The sizes in the sizing record are hand-filled from the calculation below until the sizer
exists. Every figure in the tables was printed by ``nascent-sizer hand-calc``, which runs an
ngspice operating point of the whole DAC schematic at full scale (all 15 cells on OUTP,
1 kohm per side, ideal 20 uA into IREF) and a second point of the reference slot with one
unit cell whose OUTP is held at AVDD - 0.3 V. Both runs use the kit's corner sections with
the resistor and capacitor corners of each row of the specification.

Devices
-------

Widths are totals. A device with two or more fingers is drawn as that many equal fingers.

============ ================= ====== ====== ======= ===============================================
Device       Kind              W (um) L (um) Fingers Job
============ ================= ====== ====== ======= ===============================================
M1           nfet_g5v0d10v5    8      4      2       current source, gate at VBN
M2, M3       nfet_01v8         2      0.15   1       switches to OUTP and OUTN
M4, M5       nfet_g5v0d10v5    2      0.5    1       cascodes, gate at VCASC
buffer       nfet_01v8         0.42   0.15   1       two inverters on VDDL
             pfet_01v8         0.84   0.15   1
driver       nfet_01v8         0.42   0.15   1       two inverters on VDRV, one for each switch
             pfet_01v8         0.84   0.15   1
bias_n       nfet_g5v0d10v5    2      4      1       copy of M1 at a quarter width, 5 uA
bias_p       pfet_g5v0d10v5    4      1      1       PMOS mirror feeding both generators
vcasc_n      nfet_g5v0d10v5    1      6      1       diode that sets VCASC
vcasc_cap    nfet_g5v0d10v5    40     10     4       VCASC decoupling, 400 um2 of thick gate
vdrv_level   nfet_g5v0d10v5    1      5      1       diode that sets the follower's gate
vdrv_follow  nfet_g5v0d10v5    4      0.5    1       VDRV follower and its matched diode
vdrv_load    res_xhigh_po_0p35 0.35   25     1       follower load, 71 squares of xhigh_po
vdrv_cap     nfet_01v8         20     10     2       VDRV decoupling, 200 um2 of thin gate
============ ================= ====== ====== ======= ===============================================

Current source
--------------

The kit's model gives nfet_g5v0d10v5 a threshold mismatch of A_VT = 8.2 mV um (the
parameter sw_mm_vth0 of that device, which the model divides by the square root of the gate
area in um2). For a current source the spread of the current is

    sigma(I)/I = (gm/I) A_VT / sqrt(WL)

We size for 0.9% at the worst corner, below the specification's 1.1%, because the 95% bound
of a sigma estimated from 40 samples lies 18% above the true value. gm/I is highest at the
cold corners, where M1 sits closer to weak inversion. With 8/4 um the worst corner is
ff_cold at gm/I = 5.10 /V, which gives 0.74%. A 10/3 device of almost the same area would
reach 6.7 /V at the cold corners and about 0.9%, so we keep the longer device and accept its
larger VDSAT.

Headroom
--------

The stack from VSS to OUTP is M1, the on switch and the cascode. At full scale OUTP sits
0.3 V below AVDD, so it is 2.7 V at the slow corners. VCASC is made by a single long diode
(1/6 um at 5 uA), so it follows the cascode's VGS and adds room for M1. M1 then sees 0.39 to
0.67 V against a VDSAT of 0.29 to 0.46 V, and the switch drops 25 to 55 mV. The cascode has
more than 2 V of VDS at every corner.

VDRV comes from a source follower whose gate is set by a stack of a diode matched to the
follower and a long diode (1/5 um), so VDRV is close to that diode's VGS. It lies between
1.48 and 1.58 V, which keeps the switch gates well below 1.95 V in DC and leaves the
switches about 1.1 V of VGS at ss_cold. The off switch's drain floats up to 1.69 V at
ff_hot in DC. The test oxide-probe-ff-hot steps all 15 inputs at ff_hot and reads 2.19 V on
that drain just after its gate turns on, above the 1.95 V thin-oxide limit. It is a listed
miss, and the oxide bench and the sizer must bring the peak down (case N3 of the design
review table).

Cascode
-------

Settling sets the cascode. Its gate area loads the internal node and VCASC, and at ss_hot
the full-scale settling grows by about 0.12 ns for every um2 of cascode gate on top of about
1.15 ns from the output pole and the switches. The specification allows 2.5 ns. We keep
well inside that, because VCASC and extraction still have to fit, and take the 2/0.5 um
device (1 um2), whose settling was 1.2 to 1.3 ns in the design review. An 8/2 cascode
(16 um2) would settle in about 3 ns. The output resistance that the short cascode leaves is
checked by the rout bench when it exists. The settling figures in this section were not
simulated here.

Operating points
----------------

Printed by ``nascent-sizer hand-calc`` on the schematic built from this record. The last
three columns compare the full-scale current with the hand figure 15 x ratio x 20 uA, where
the ratio is the current of one unit over IREF at the second operating point.

======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== ================== =============== =========
Corner  gm/I (1/V) sigma(I)/I (%) VDSAT M1 (V) VDS M1 (V) VDS switch (V) VBN (V) VCASC (V) VDRV (V) Off drain (V) Ratio  15 x ratio x 20 uA Full scale (uA) AVDD (uA)
======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== ================== =============== =========
tt      4.09       0.59           0.363        0.516      0.034          1.246   1.658     1.526    1.299         1.0071 302.1              302.1           344.5    
ss_hot  3.14       0.46           0.464        0.570      0.051          1.262   1.771     1.569    1.584         1.0079 302.4              302.4           343.2    
ss_cold 4.89       0.71           0.299        0.390      0.025          1.279   1.612     1.480    1.018         1.0097 302.9              302.9           343.1    
ff_hot  3.27       0.47           0.455        0.675      0.054          1.206   1.733     1.580    1.688         1.0055 301.6              301.6           346.6    
ff_cold 5.10       0.74           0.293        0.486      0.026          1.227   1.573     1.477    1.107         1.0064 301.9              301.9           346.1    
sf      4.14       0.60           0.361        0.560      0.045          1.194   1.602     1.484    1.352         1.0047 301.4              301.4           343.8    
fs      4.00       0.58           0.366        0.469      0.027          1.300   1.716     1.568    1.249         1.0109 303.3              303.3           345.6    
======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== ================== =============== =========

The unit current exceeds IREF by 0.5 to 1.1%. The reference cascode's drain sits at VBN
(about 1.25 V) while a unit's sits near 3 V, so the two cascodes settle at slightly
different source voltages and M1 in the unit sees about 40 mV more VDS. That puts fs (1.09%)
just outside the plan's rule of each unit within 1% of IREF, although the full-scale row
(285 to 315 uA) holds with 11.7 uA to spare. The sizer has to take this up, for example with
more VDS on M1 or a longer cascode.

The supply column is the whole current of the AVDD source in the bench, so it includes the
301 to 303 uA through the loads and the 20 uA of the ideal reference, which the bench draws from
AVDD too. The rest, 20 to 25 uA, is the bias. The mirror branch and each generator's
branch carry about a quarter of IREF each (bias_n is M1 at a quarter width), and the
remainder runs through the follower and its load. Without the reference the
block and its loads draw 323 to 327 uA, which leaves room under the 0.4 mA stretch row.
