The bandgap
===========

The bandgap gives the DAC its 20 uA reference on every chip that reuses the output stage. Its
core is a current-mode bandgap on pnp_05v5_W3p40L3p40 at 1 to 8 with res_xhigh_po resistors. Each
branch carries a PTAT part, dVBE / R1, which is all that the diodes carry, and a CTAT part,
VBE / R2. A 6-bit trim on R2, on both sides of the core, is set once per chip at 27 C and 3.3 V.
This note covers what the first part of the work built: the resistor over temperature, the
PNPs' characterisation and the core's weights. The core itself, its trim and its benches come
next.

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
four units of 2 x 13.09 um (13.41 kohm) and R2 about 2.7 of them.

The record also gives the iref row's budget at every corner (review case B2). The bow is IREF
at each end with tt's resistor TC, and the process part is what the corner's own TC adds.
Mismatch is 3 sigma from the kit's coefficients alone: the R1 and R2 bodies (0.45% and 0.55%
one sigma), Q1 against Q2's eight units (0.06 mV) and an assumed 20/4 um pfet input pair in the
amplifier (1.9 mV), each trimmed at 27 C like a chip. Half a trim step (0.38%) and the line row
(0.5%) are taken whole.

======== ======== ======= ======== ======= ======== ======= ======= ======= =======
Corner   Trim R2  Bow     TC part  Bow     TC part  3 sigma Lowest  Highest Margin
         (%)      -40 C   -40 C    125 C   125 C    125 C   (%)     (%)     (%)
======== ======== ======= ======== ======= ======== ======= ======= ======= =======
tt        0.00    -2.32    0.00    -1.69    0.00    0.32    -3.34   0.88     0.66
ss       -13.56   -2.10   -0.86    -2.17    2.01    0.30    -3.97   1.03     0.03
ff        18.63   -2.61    0.87    -1.03   -1.95    0.35    -4.22   0.88    -0.22
sf       -0.29    -2.32    0.00    -1.72    0.00    0.32    -3.34   0.88     0.66
fs        0.11    -2.32    0.00    -1.68    0.00    0.32    -3.34   0.88     0.66
======== ======== ======= ======== ======= ======== ======= ======= ======= =======

The rows ss and ff stand for ss_hot and ss_cold, and ff_hot and ff_cold, which have the same
process and resistor corner and so the same budget. The margin is the room left to the iref row's
19.2 to 20.8 uA. The budget closes at tt, sf, fs and ss and misses at ff by 0.22%, where the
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
