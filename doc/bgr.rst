The bandgap
===========

The bandgap gives the DAC its 20 uA reference on every chip that reuses the output stage. Its
core is a current-mode bandgap on pnp_05v5_W3p40L3p40 at 1 to 8 with res_xhigh_po resistors. Each
branch carries a PTAT part, dVBE / R1, which is all that the diodes carry, and a CTAT part,
VBE / R2. A 6-bit trim on R2, on both sides of the core, is set once per chip at 27 C and 3.3 V.
This note covers the resistor over temperature, the PNPs' characterisation, the core's weights,
the core on the schematic with its trim, and the iref bench. The layout, the mismatch rows'
study and the other benches come later.

The resistor over temperature
-----------------------------

ngspice drops the temperature coefficients of the res_xhigh_po body, because the model gives the
body as an expression. ``nascent-sizer bgr stretch`` rewrites a netlist for a run's temperature
and corner instead. Every body becomes k = R(T) / R(25 C) times its drawn value, with k from
the model's own tc1 (which follows the sheet resistance) and tc2 about its tnom of 25 C. The new
w and l are solved from the model's effective length and width so that w l, and with it the
mismatch term, stays as drawn. Units under 1.41 um wide or 3 um long are refused.

========= ========== ============ =========== ==========
Corner    Sheet      tc1 (/C)     k(-40 C)    k(125 C)
========= ========== ============ =========== ==========
tt        2000       -2.47e-3     1.1720      0.7800
ss        2300       -2.62e-3     1.1817      0.7650
ff        1700       -2.32e-3     1.1622      0.7950
========= ========== ============ =========== ==========

tc2 is 2.7e-6 /C2 at every corner. In ``tests/bgr_resistor.test`` the stretched bodies land
within 0.00001% of the hand ratio at -40, 27 and 125 C at tt, ss_hot and ff_hot, where the plain
square-root stretch misses by up to 0.80% at 125 C (review case B6). Note that the heads of the
resistor keep their own temperature coefficient and follow the new width, which leaves a 1.41 x
3 um unit 0.20% off at 125 C, and that every temperature needs its own stretched netlist.

The PNPs
--------

``nascent-sizer bgr characterise`` runs the PNP at every process and at -40, 27 and 125 C and
writes ``design/bgr/characterisation.rst``, which is included here whole. It took about 7 s for
15 runs.

.. include:: ../design/bgr/characterisation.rst

dVBE sits about 1.2% above kT/q ln 8 at the diodes' current of about 1 uA, because of the
model's reverse Early voltage and its base recombination current, and up to 3.8% above at
20 uA, so the sizer takes dVBE from the table and never from kT/q ln 8.

The core's weights
------------------

``nascent-sizer bgr size`` chooses the PTAT weight, R1 and R2 and writes the bandgap's record
``design/bgr/sizing.tcl`` in about 7 s. The target is the centre of the iref_trimmed row,
20 uA. For every weight of the grid in ``design/bgr/margins.tcl`` it sets R1 and R2 at tt and
27 C, trims each corner at 27 C by scaling R2, as a production test would, and reads IREF at
-40 and 125 C with VBE at the diodes' own current (review case B1) and each corner's R(T). It
keeps the weight whose worst end over every corner is the least. On the record of the commit
that added this note the weight is 0.0510, with Q1 at 1.02 uA, R1 53.62 kohm and R2 36.01 kohm
(drawn at 25 C), and the balanced ends are ss at -40 C (-2.96%) and ff at 125 C (-2.99%). R1 is
four units of 6 x 39.9 um (13.41 kohm) and R2 about 2.7 of them. The units are that wide
because the R2s set most of the core's offset between its sides (see the iref bench below).

The record also gives the iref row's budget at every corner (review case B2). The bow is IREF
at each end with tt's resistor TC, and the process part is what the corner's own TC adds.
Mismatch is 3 sigma from the kit's coefficients alone: the R1 and R2 bodies (0.15% and 0.18%
one sigma), Q1 against Q2's eight units (0.06 mV) and an assumed 20/4 um pfet input pair in the
amplifier (1.9 mV), each trimmed at 27 C like a chip. Half a trim step (0.38%) and the line row
(0.5%) are taken whole.

======== ======== ======= ======== ======= ======== ======= ======= ======= =======
Corner   Trim R2  Bow     TC part  Bow     TC part  3 sigma Lowest  Highest Margin
         (%)      -40 C   -40 C    125 C   125 C    125 C   (%)     (%)     (%)
======== ======== ======= ======== ======= ======== ======= ======= ======= =======
tt        0.00    -2.32    0.00    -1.69    0.00    0.31    -3.34   0.88     0.67
ss       -13.56   -2.10   -0.86    -2.17    2.01    0.29    -3.97   1.01     0.04
ff        18.63   -2.61    0.87    -1.03   -1.95    0.34    -4.20   0.88    -0.20
sf       -0.29    -2.32    0.00    -1.72    0.00    0.31    -3.33   0.88     0.67
fs        0.11    -2.32    0.00    -1.68    0.00    0.31    -3.33   0.88     0.67
======== ======== ======= ======== ======= ======== ======= ======= ======= =======

The rows ss and ff stand for ss_hot and ss_cold, and ff_hot and ff_cold, which have the same
process and resistor corner and so the same budget. The margin is the room left to the iref row's
19.2 to 20.8 uA. The budget closes at tt, sf, fs and ss and misses at ff by 0.20%, where the
low end at 125 C is set by ff's smaller resistor TC. The sizer says so and adds no curvature
correction yet. The mismatch term is far smaller than the proof of concept's spread of 1.09% at
125 C (review case B4), so the budget is not yet to be trusted at that end. It covers no mirror
mismatch and no trim-switch resistance, which the core of the next part brings.

An ideal core in ngspice on the kit's PNPs, with R1 and R2 from the record scaled by k(T), an
ideal amplifier and an ideal mirror, gives 19.998, 19.536 and 19.660 uA at 27, -40 and 125 C
at tt, within 0.015% of the sizer's figures (test bgr-ideal-core). That core also balances with
no PTAT current at all, both diodes off and every node inside the rails, so the test starts
ngspice from the diodes' voltages. The core of the next part needs its start-up circuit for
the same reason.

The core on the schematic
-------------------------

``nascent-sizer bgr netlist`` writes ``bgr.spice`` from the record and ``design/bgr/devices.tcl``
(122 kit devices, no ideal element). The ports are IREF, TRIM0 ... TRIM5 (TRIM0 the LSB), AVDD
and VSS.

============================ =================== ============ ===========================================
Devices                      Kind                W/L (um)     Job
============================ =================== ============ ===========================================
XMA, XMB, XMO                pfet_g5v0d10v5      24/8, nf 4   mirror of both branches and of IREF, 20 uA
XMD                          pfet_g5v0d10v5      12/8         the mirror's diode
XCA, XCB, XCO                pfet_g5v0d10v5      24/1         cascodes of both branches and of IREF
XCD, XCS                     pfet / nfet         1/8, 4/8     the cascodes' bias, about 0.8 V under AVDD
XAT                          pfet_g5v0d10v5      3/8          amplifier tail, 2.5 uA from the mirror gate
XAA, XAB                     pfet_g5v0d10v5      20/4         input pair on Q1's emitter and R1's top
XLA, XLB, XDR                nfet_g5v0d10v5      2/8, 19.2/8  the pair's load and the mirror gate's driver
XCC                          nfet_g5v0d10v5      80/20, nf 8  about 4.7 pF on the amplifier's output
XQ1, XQ2_1 ... XQ2_8         pnp_05v5_W3p40L3p40              Q1 and eight separate units of Q2
XR1_1 ... XR1_4              res_xhigh_po        6 x 39.9     R1
XR2A, XR2B                   res_xhigh_po        6 x 39.9     fixed part of R2 on each side
start-up                     pfet / nfet                      compares R1's voltage with about 40% of
                                                              dVBE and kicks about 1 uA into the
                                                              amplifier's output while it reads dead
trim                         res_xhigh_po, nfet  7.2 x 3,     six binary segments per side, each with a
                                                 100/0.5      switch in series and a bypass switch
============================ =================== ============ ===========================================

The start-up senses the PTAT current through R1 and never the amplifier's output, because a
version that pulled the mirror gate down made the relaxation oscillator of the proof of concept.
Each trim bit has a switch in series with its segment and an identical bypass switch on the
inverted bit, so exactly one of them conducts and the switches' resistance drops out of every
step. The LSB is 216.8 ohm and R2 runs from 29.94 to 43.60 kohm (0.83 to 1.21 of the record's
R2, which it equals at code 28). A binary series trim of R2 cannot reach the record's +-24% with
every step under 1%, because the step grows as 1/R2 squared, so the drawn range is narrower:
at 27 C and 3.3 V, ss trims at code 5 and ff at code 58, about 3.5% from either end.

The iref bench
--------------

``nascent-sizer bgr iref-bench`` is sign-off's iref bench. From the run's header, with its
models, seed and mismatch section kept, it writes a header at 27 C and 3.3 V and stretches the
netlist for 27 C. One transient ramps AVDD from 0 in 1 us with IREF held at 1.2 V, gives the
power-up 50 us at code 0 and then steps the code through 1 ... 63 in slots of 5 us, and IREF
is read at the end of every slot. A slot must have settled within 0.1% by its middle, IREF must
fall with every code (review case B5) and the core must have started, or the run fails naming
the code. The code nearest the centre of the iref_trimmed row is powered up on its own for
``trimmed_ua``, and then at the run's temperature and supply, with the netlist stretched for
that temperature, for ``iref_ua``. The search of one corner or sample is kept under the hash of
its inputs, so its other temperatures reuse it.

A first ``signoff run signoff/bgr.toml`` on the work tree of commit 1e70fdc, whose resistor units
were 2 um wide, stopped by hand, gave these figures on the schematic (iref_ua in uA, with the code found at 27 C and 3.3 V):

======== ==== ======== ======== ======== ============
Corner   Code -40 C    27 C     125 C    Supply (V)
======== ==== ======== ======== ======== ============
tt       27   19.642   20.048   19.684   3.3
ss       5    19.454   19.998   19.928   3.0
ff       58   19.734   20.015   19.407   3.6
sf       27   19.587   19.993   19.621   3.3
fs       28   19.549   19.955   19.622   3.3
======== ==== ======== ======== ======== ============

Every corner holds the iref row (19.2 to 20.8 uA) and the trimmed value (19.9 to 20.1 uA) on the
schematic, with ff at 125 C the closest at 19.41 uA. Of the 40 mismatch draws at tt, 31 trimmed
to 19.95 ... 20.05 uA and nine failed the bench: four never settled after the power-up (no
working point, so the core oscillates), three stopped ngspice, and two read IREF rising from
code 31 to 32, where the MSB's segments take over from the five lower bits. Two draws' searches at
27 C were still running after several minutes, because an oscillating core makes the transient
crawl, and the run was stopped there. The core's offset between its two sides, from the two R2s
(2 um units), the mirror and the input pair, is what breaks those draws: with 5% of the current
in the diodes, about 9 mV of offset leaves no working point. The sizer's budget counts the offset
in dVBE only, so it reads far too little mismatch (review case B4). With the units 6 um wide, the
bench at tt and 27 C on seeds 1 to 12 of the kit's _mm section failed 1 draw (no working point)
where the 2 um units failed 4 (two without a working point, one ngspice stop and one still
crawling after 150 s), and the drawn units are now 6 um wide. A larger PTAT weight or a segmented
MSB are the next candidates.

