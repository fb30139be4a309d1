Sizing of the output stage
==========================

The sizing record ``design/sizing.tcl`` is written by ``nascent-sizer size``. The sizer
sizes the current source M1 at every corner of the specification, and bias_n follows it at a
quarter of its width. The other devices are not sized by the tool yet. They come from
``design/devices.tcl``, whose sizes were chosen by the hand calculation further down, and
the sizer copies them into the record as they stand. ``make`` runs the sizer before it
netlists and stops if a fresh run does not give the committed record.

Unless a table says otherwise, its figures were printed by ``nascent-sizer size`` on the
tree of commit 6c81cc7, which is the run that wrote the committed record.

How the sizer runs
------------------

The sizer starts one ngspice for each corner of the limits file and keeps it open over a
pipe (``ngspice -p``). Each session reads the corner's ``_mm`` section of the kit's
``sky130.lib.spice``, expanded by the sizer into its include lines with the corner's
resistor and capacitor files in place of the nominal ones, and loads it once. The test
section-same-as-lib shows that the expanded section and ngspice's own ``.lib`` of it give the
same operating point at tt, and prints the time of each load: 0.4 s for the expanded
includes and 8.4 s through ``.lib``, on this machine.

Sizes are parameters. Every later analysis sets them with ``alterparam``, switches mismatch
off or on with ``alterparam mc_mm_switch`` and re-reads the circuit with ``reset``, so one
load serves the nominal points and the Monte Carlo run of a corner. The corners run side by
side, two at a time by default (``--jobs``), each with one thread in its own folder under
``build/``. The sizer counts the model loads and stops unless there is exactly one per
corner.

``make bench-sizer`` runs the whole sizing on two cores (``taskset -c 0,1``) once with these
sessions and once with a fresh ``ngspice -b`` for every analysis. On commit e5ab767 the
sessions took 32.8 s with 7 model loads for 89 analyses and the fresh runs 85.6 s with 93
loads, 2.6 times as long (0.37 s against 0.92 s of wall time per analysis). Much of an
analysis in a session is ngspice re-reading the circuit on ``reset``, which grows with the
40 copies of M1 in the deck, so a model load saved is worth less than the ratio of load
times suggests. The two runs choose the same M1, and their
counts of analyses differ because the search runs ahead while a candidate is undecided.

Each corner's deck holds the reference slot, the bias and one unit cell whose OUTP is held
at AVDD - 0.3 V, so one operating point gives gm/I, VDS and VDSAT of M1 inside the unit's
stack and the unit's current over IREF. The deck also holds 40 copies of M1, each with its
gate at VBN and its drain held at the unit's M1 drain voltage, for the Monte Carlo check. The
typical corner's deck holds the devices of the matching fit as well.

Targets and margins
-------------------

The specification's limits stay in the limits file. The sizer's own targets are in
``design/margins.tcl``.

===================== ============== ==========================================================
Key                   Value          Meaning
===================== ============== ==========================================================
sigma_target_pct      0.9            predicted sigma(I)/I of a unit at the worst corner (%)
headroom_v            0.1            least VDS of M1 above its VDSAT at every corner (V)
ratio_pct             1.0            each unit within this of IREF with OUTP at AVDD - 0.3 V (%)
m1_lengths            3 ... 6        lengths tried, in steps of 0.5 um
m1_widths             2 ... 12       widths tried, in steps of 0.5 um, drawn as two fingers
bias_fraction         0.25           width of bias_n over that of M1, at M1's length
confirm_copies        40             copies of M1 in the Monte Carlo check
confirm_band          0.75 ... 1.3   measured over predicted sigma that confirms the prediction
seed                  1              ``.option seed`` of every mismatch run
fit_sizes, fit_copies 1/1, 2/2, 4/4  100 copies at each size for the matching fit
fit_tolerance_pct     10             greatest distance of the fitted A_VT from the model's (%)
===================== ============== ==========================================================

The sigma target sits below the specification's 1.1% because the 95% bound of a sigma
estimated from 40 samples lies 18% above the true value. Every width and length of the grid
is a multiple of the kit's 5 nm grid, and so is every finger and the width of bias_n.

Matching fit
------------

The kit's model adds sw_mm_vth0 / sqrt(WL) times a Gaussian draw to the threshold of
nfet_g5v0d10v5 (8.2 mV um) and draws no other mismatch for that device. The fit places 100
copies at each of three sizes in one netlist, reads the threshold of every copy from one
operating point on the ``_mm`` section and fits sigma(VT) against 1/sqrt(WL) through the
origin. ``nascent-sizer match`` (tt, seed 1) printed:

========= ====== ============== ===========================
W/L (um)  Copies sigma(VT) (mV) sigma(VT) sqrt(WL) (mV um)
========= ====== ============== ===========================
1/1       100    8.683          8.683
2/2       100    4.083          8.166
4/4       100    2.328          9.312
========= ====== ============== ===========================

The fit gives A_VT = 8.615 mV um, 5.1% above the model's coefficient. In the sizer's own tt
session the same devices draw differently, because they sit in a larger netlist, and the fit
gives 7.878 mV um, 3.9% below it. The sizer predicts with its own fitted value. The current's
spread beyond the VT part is about 0.09% um, which is what the linearisation leaves, so no
A_beta is fitted. On a plain section every copy has the same threshold, and the fit stops
with that reason instead of returning zero.

Current source
--------------

For each corner the sizer predicts

    sigma(I)/I = (gm/I) A_VT / sqrt(WL)

from gm/I of M1 in the unit. It takes the first candidate of the grid, from the smallest gate
area up and the longer device first at equal area, that holds the sigma target, the headroom
margin and the unit ratio at every corner. A candidate is tried first at the corner that
failed last, and the next candidates run while the first is still undecided, so both jobs
stay busy and most candidates cost one analysis. The order in which the analyses end does
not change the choice. The largest candidate runs at every corner beside the matching fit,
before the search. If even it misses the sigma target, the target is reported as infeasible
at once.

The run tried 62 candidates and chose M1 = 7.5/3.5 um (26.25 um2, two fingers), with bias_n at
1.875/3.5 um.

======= ========== =================== ===================== ======= ========= =============== ===========
Corner  gm/I (1/V) Predicted sigma (%) Monte Carlo sigma (%) VDS (V) VDSAT (V) VDS - VDSAT (V) Unit / IREF
======= ========== =================== ===================== ======= ========= =============== ===========
tt      4.235      0.651               0.753                 0.518   0.347     0.171           1.0064
ss_hot  3.263      0.502               0.596                 0.572   0.443     0.128           1.0070
ss_cold 5.071      0.780               0.894                 0.390   0.285     0.106           1.0088
ff_hot  3.384      0.520               0.615                 0.680   0.435     0.245           1.0049
ff_cold 5.274      0.811               0.924                 0.488   0.279     0.209           1.0059
sf      4.285      0.659               0.760                 0.563   0.345     0.218           1.0043
fs      4.158      0.639               0.741                 0.470   0.349     0.121           1.0098
======= ========== =================== ===================== ======= ========= =============== ===========

The sigma target does not bind. ff_cold has the highest gm/I and predicts 0.811%. At that
gm/I the least area for 0.9% is 21.31 um2, so M1 is 1.23 times the Pelgrom bound. What
binds is the headroom at ss_cold (7/3.5 um leaves 0.094 V) and the unit ratio at ss_cold and
fs. At 3 um no width holds both sigma and headroom at ss_cold: up to 6 um M1 sits less than
0.1 V above its VDSAT, and from 4.5 um up its predicted sigma exceeds 0.9%. The smaller
devices at longer lengths sit too close to their VDSAT at the slow corners.

The Monte Carlo spread lies 13 to 19% above the prediction at every corner, inside the band.
Every corner uses the same seed and the same netlist, so its 40 copies take the same
Gaussian draws, and the excess is mostly those 40 draws themselves (a 40-sample sigma has a
standard error of about 11%). The matching fit's 7.878 mV um, below the model's 8.2 mV um,
adds about 4%.

Unit ratio
----------

The plan asks for every unit within 1% of IREF with OUTP at AVDD - 0.3 V. With the earlier
hand-chosen 8/4 um device, fs read 1.09% (review case N2). The reference cascode's drain
sits at VBN while a unit's sits near 3 V, so M1 in the unit sees a little more VDS, and an M1
close to its VDSAT turns that into current. The sizer holds the rule at every corner as one
of its checks, and the chosen device gives at most 0.98% (fs). The test unit-ratio-corners
reads the same figures from the netlist of the record.

A plain diode copy of M1 as the reference (review case R3) sits at VDS = VGS. The test
r3-diode-rejected puts one in place of the reference slot with M1 at 5.5/4 um, which sits at
its VDSAT at ss_hot. The unit then carries 0.9508 of IREF, so full scale falls to 285.2 uA,
and the sizer's ratio check rejects it. That figure is still 0.2 uA inside the full_scale
row, so the test r3-diode-full-scale, which asks for a figure outside the row, is a listed
miss. The review's 270 to 282 uA came from the first plan's bias.

Devices
-------

Widths are totals. A device with two or more fingers is drawn as that many equal fingers.

============ ================= ====== ====== ======= ===============================================
Device       Kind              W (um) L (um) Fingers Job
============ ================= ====== ====== ======= ===============================================
M1           nfet_g5v0d10v5    7.5    3.5    2       current source, gate at VBN (sized by the tool)
M2, M3       nfet_01v8         2      0.15   1       switches to OUTP and OUTN
M4, M5       nfet_g5v0d10v5    2      0.5    1       cascodes, gate at VCASC
buffer       nfet_01v8         0.42   0.15   1       two inverters on VDDL
             pfet_01v8         0.84   0.15   1
driver       nfet_01v8         0.42   0.15   1       two inverters on VDRV, one for each switch
             pfet_01v8         0.84   0.15   1
bias_n       nfet_g5v0d10v5    1.875  3.5    1       copy of M1 at a quarter width, 5 uA
bias_p       pfet_g5v0d10v5    4      1      1       PMOS mirror feeding both generators
vcasc_n      nfet_g5v0d10v5    1      6      1       diode that sets VCASC
vcasc_cap    nfet_g5v0d10v5    40     10     4       VCASC decoupling, 400 um2 of thick gate
vdrv_level   nfet_g5v0d10v5    1      5      1       diode that sets the follower's gate
vdrv_follow  nfet_g5v0d10v5    4      0.5    1       VDRV follower and its matched diode
vdrv_load    res_xhigh_po_0p35 0.35   25     1       follower load, 71 squares of xhigh_po
vdrv_cap     nfet_01v8         20     10     2       VDRV decoupling, 200 um2 of thin gate
============ ================= ====== ====== ======= ===============================================

Headroom
--------

The stack from VSS to OUTP is M1, the on switch and the cascode. At full scale OUTP sits
0.3 V below AVDD, so it is 2.7 V at the slow corners. VCASC is made by a single long diode
(1/6 um at 5 uA), so it follows the cascode's VGS and adds room for M1. M1 then sees 0.39 to
0.68 V against a VDSAT of 0.28 to 0.44 V, and the switch drops 25 to 55 mV. The cascode has
more than 2 V of VDS at every corner.

VDRV comes from a source follower whose gate is set by a stack of a diode matched to the
follower and a long diode (1/5 um), so VDRV is close to that diode's VGS. It lies between
1.48 and 1.59 V, which keeps the switch gates well below 1.95 V in DC and leaves the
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

Printed by ``nascent-sizer hand-calc`` on the schematic of the committed record (commit
6c81cc7). It runs an ngspice operating point of the whole DAC at full scale (all 15 cells on
OUTP, 1 kohm per side, ideal 20 uA into IREF) and a second point of the reference slot with
one unit cell whose OUTP is held at AVDD - 0.3 V, on the plain corner sections. Its sigma
column takes A_VT from the model's coefficient (8.2 mV um) rather than from a fit, so it
reads a little above the sizer's. The last three columns compare the full-scale current with
the hand figure 15 x ratio x 20 uA.

======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== ================== =============== =========
Corner  gm/I (1/V) sigma(I)/I (%) VDSAT M1 (V) VDS M1 (V) VDS switch (V) VBN (V) VCASC (V) VDRV (V) Off drain (V) Ratio  15 x ratio x 20 uA Full scale (uA) AVDD (uA)
======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== ================== =============== =========
tt      4.24       0.68           0.347        0.518      0.034          1.231   1.660     1.529    1.302         1.0064 301.9              301.9           344.4
ss_hot  3.26       0.52           0.443        0.572      0.052          1.243   1.773     1.570    1.586         1.0070 302.1              302.1           343.0
ss_cold 5.07       0.81           0.285        0.390      0.025          1.266   1.612     1.480    1.018         1.0088 302.7              302.7           342.8
ff_hot  3.38       0.54           0.435        0.680      0.055          1.187   1.739     1.586    1.693         1.0049 301.5              301.5           346.7
ff_cold 5.27       0.84           0.279        0.488      0.026          1.214   1.576     1.480    1.110         1.0059 301.8              301.8           346.1
sf      4.29       0.69           0.345        0.563      0.045          1.178   1.606     1.488    1.355         1.0043 301.3              301.3           343.8
fs      4.16       0.67           0.349        0.470      0.027          1.285   1.717     1.569    1.250         1.0098 302.9              302.9           345.3
======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== ================== =============== =========

The supply column is the whole current of the AVDD source in the bench, so it includes the
301 to 303 uA through the loads and the 20 uA of the ideal reference, which the bench draws
from AVDD too. The rest, 20 to 25 uA, is the bias. The mirror branch and each generator's
branch carry about a quarter of IREF each (bias_n is M1 at a quarter width), and the
remainder runs through the follower and its load. Without the reference the block and its
loads draw 323 to 327 uA, which leaves room under the 0.4 mA stretch row.

Mismatch bench
--------------

``benches/mismatch.sp`` sweeps the code from 0 to 15 in one DC analysis with both outputs
held at AVDD - 0.15 V. The current of cell k is the step of OUTP's current from code k - 1 to
code k, and dev_pct compares cell 1 with the mean of the 15 steps. Sign-off runs its 40
samples at tt. To see the other corners, the same 40 samples were run at each corner with
``signoff sim signoff/dac.toml mismatch --schematic --corner C --samples 40`` on the tree of
commit 3633e06:

======= ============================ ===============================
Corner  Sigma of dev_pct (%)         0.966 x predicted sigma (%)
======= ============================ ===============================
tt      0.648                        0.629
ss_hot  0.513                        0.485
ss_cold 0.765                        0.754
ff_hot  0.533                        0.502
ff_cold 0.798                        0.784
sf      0.658                        0.637
fs      0.634                        0.617
======= ============================ ===============================

The worst, 0.798% at ff_cold, leaves 0.30 points to the specification's 1.1%. One cell
against the mean of 15 spreads sqrt(14/15) = 0.966 times as much as one cell alone, and the
last column applies that to the sizer's prediction for M1. The bench reads 2 to 6% more,
well inside what 40 samples can resolve (a 40-sample sigma has a standard error of about
11%). This is the Monte Carlo of whole unit cells, with their switches and cascodes, while
the sizer's own check runs copies of M1 alone, which is what its prediction describes.
