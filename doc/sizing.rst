Sizing of the output stage
==========================

The sizing record ``design/sizing.tcl`` is written by ``nascent-sizer size``. The sizer sizes
the current source M1, the switches, the cascodes and the two bias diodes that set VCASC and
VDRV at every corner of the specification, and bias_n follows M1 at a quarter of its width.
The other devices come from ``design/devices.tcl``, which also holds the starting sizes of the
devices that the later steps size. ``make`` runs the sizer before it netlists and stops if a
fresh run does not give the committed record.

Unless a table says otherwise, its figures were printed by ``nascent-sizer size`` on the tree
of commit c81b10f, whose run gives the committed record. That commit starts ngspice at VDRV
and VCASC with a ``.nodeset`` in every deck (States outside the rails, below). It chose the
same sizes and drew the same Monte Carlo copies as the same command on the tree of commit
24bf7fa, and the converged points moved within ngspice's tolerance: by at most 2 mV in a bias
level, a switch peak or an overdrive, 1 mV in M1's VDS and 0.1 Mohm in rout. The cascode table
below had been printed at commit 894f6c7, and the 24bf7fa run already read up to 18 ps more
for the 8/2 um cascode, with the same cap within 0.2 um2.
The sign-off figures are those of the extracted array, from ``signoff run signoff/dac.toml``
on commit 82ddb7c.

How the sizer runs
------------------

The sizer starts one ngspice for each corner of the limits file and keeps it open over a
pipe (``ngspice -p``). Each session reads the corner's ``_mm`` section of the kit's
``sky130.lib.spice``, expanded by the sizer into its include lines with the corner's
resistor and capacitor files in place of the nominal ones, and loads it once. The test
section-same-as-lib shows that the expanded section and ngspice's own ``.lib`` of it give the
same operating point at tt, and prints the time of each load: 0.4 s for the expanded
includes and 8.4 s through ``.lib``, on this machine.

Every run of ours, in a session or a fresh ``ngspice -b``, starts with the kit's own ngspice
start-up file as its ``.spiceinit``. That file sets ``ngbehavior=hsa``, which sign-off uses as
well. Without it the bench figures drifted by up to 8.5 mV from sign-off's at the hot and cold
corners, and the mismatch draws were different.

Sizes are parameters. Every later analysis sets them with ``alterparam``, switches mismatch
off or on with ``alterparam mc_mm_switch`` and re-reads the circuit with ``reset``, so one
load serves the nominal points and the Monte Carlo run of a corner. The corners run side by
side, two at a time by default (``--jobs``), each with one thread in its own folder under
``build/``.

M1 is sized on decks that hold the reference slot, the bias, one unit cell whose OUTP is
held at AVDD - 0.3 V and 100 copies of M1 for the Monte Carlo check; the typical corner's deck
holds the matching fit's 300 devices as well, first, straight after the header. Every device costs time in every analysis, and
the later steps run transients, so they load each corner once more into a deck without the
copies and the fit. It holds the same unit with OUTP held and a second unit whose input steps
into a fifteenth of the load (15 kohm and 13.3 fF per side). That unit moves exactly as fifteen
units move the whole load, except that the bias nodes see a fifteenth of the kick.

With ``ngbehavior=hsa``, a size given as a number and the same size given by a parameter
model apart away from 27 C. A 1/6 um diode at 5 uA sits at 1.8211 V with ``w=1 l=6`` and at
1.8080 V with ``w={diode_w} l={diode_l}`` at ss_hot (test hsa-number-against-parameter). The
netlists and sign-off give numbers, so the sizer checks its choice a last time on a third deck
per corner with every size written as a number. The sizer counts the model loads and stops
unless there are exactly three per corner.

``make bench-sizer`` runs the whole sizing on two cores (``taskset -c 0,1``) once with these
sessions and once with a fresh ``ngspice -b`` for every analysis. Every request to a session
sets all sizes again, so that a fresh ``ngspice -b`` gets the same circuit. On commit 74d51ba,
``nascent-sizer size-benchmark --jobs 2`` under ``taskset -c 4,5`` gave 43.4 s with 21 model
loads for the sessions and 115.0 s with 324 loads for the fresh runs, 2.6 times as long, and
both chose the same sizes. On commit e5ab767, when the sizer sized M1 alone, the figures were
32.8 s and 85.6 s. Both runs had 40 Monte Carlo copies per corner; the benchmark has not been
run with the 100 copies of commit cdb1112. Tests ran on two other cores of the machine at the time.

Targets and margins
-------------------

The specification's limits stay in the limits file, and its operating conditions (the unit
current, the load resistance and capacitance per side and the sample rate) in
``design/conditions.tcl``. The sizer reads the rows it holds the design to (unit_mismatch,
switch_oxide, rout and settling) from the limits file, and its own targets from
``design/margins.tcl``. The targets that follow a row are written as a share of that row, so a
new limits file moves them.

===================== ============== ==========================================================
Key                   Value          Meaning
===================== ============== ==========================================================
sigma_fraction        0.818          predicted sigma(I)/I of a unit at the worst corner, as a
                                     share of the unit_mismatch row (0.9% of 1.1%)
headroom_v            0.1            least VDS of M1, and of the cascode, above VDSAT (V)
ratio_pct             1.0            each unit within this of IREF with OUTP at AVDD - 0.3 V (%)
m1_lengths            3 ... 6        lengths tried, in steps of 0.5 um
m1_widths             2 ... 12       widths tried, in steps of 0.5 um, drawn as two fingers
bias_fraction         0.25           width of bias_n over that of M1, at M1's length
confirm_copies        100            copies of M1 in the Monte Carlo check at each corner
confirm_band          0.75 ... 1.3   measured over predicted sigma at each corner
confirm_pooled_band   0.88 ... 1.13  the same ratio pooled over the corners
seed                  1              ``.option seed`` of the matching fit; corner k of the limits
                                     file (from 0) draws its copies with seed + k
fit_sizes, fit_copies 1/1, 2/2, 4/4  100 copies at each size for the matching fit
fit_tolerance_pct     10             greatest distance of the fitted A_VT from the model's (%)
vdrv_lengths          3 ... 8        lengths of the 1 um level diode that sets VDRV (um)
switch_overdrive_v    0.1            least VGS - VT of the on switch (V)
switch_widths         0.5 ... 8      switch widths tried at 0.15 um, in steps of 0.25 um
switch_von_v          0.05           greatest drop across the on switch (V)
cascode_sizes         2/0.5 ... 8/2  cascode sizes tried, from 1 to 16 um2
settle_fraction       0.72           settling of the stepping unit, as a share of the settling
                                     row (1.8 ns of 2.5 ns)
rout_factor           2              least rout of a unit, as a multiple of the rout row's
                                     minimum
vcasc_lengths         3 ... 10       lengths of the 1 um diode that sets VCASC (um)
oxide_margin_v        0.15           room kept under the switch_oxide row's 1.95 V (V)
vbn_coupling_ff       5              coupling from the stepping nets into VBN that the layout
                                     must stay under (fF)
vbn_kick_lsb          0.1            greatest kick of a full-scale step on the output at the
                                     settling row's 2.5 ns (LSB)
nodeset_vdrv_v        1.5            where ngspice starts VDRV in the sizer's decks (V)
nodeset_vcasc_v       1.7            where ngspice starts VCASC in the sizer's decks (V)
===================== ============== ==========================================================

The sigma target sits below the unit_mismatch row because the 95% bound of a sigma
estimated from 40 samples lies 18% above the true value, which is a share of the row whatever
its value. The settling target leaves 28% of the row for what the schematic does not hold:
junction capacitance, the wiring, and the coupling of the D lines into VBN (review case R9).
Every width and length of the grids is a multiple of the kit's 5 nm grid.

The other margins stay absolute because they rest on the devices and not on a row. The
headroom of M1 and the cascode, the switch's drop and overdrive, and the room under the oxide
row are voltages set by the transistors' saturation and the thin oxide, which no new current or
load moves. The unit ratio comes from the plan's bias rule (each unit within 1% of IREF), the
VBN kick is already in LSB, and the coupling budget is the layout's. The grids are where the
search looks, so a respin whose devices fall outside them is refused as infeasible rather than
sized there.

A candidate M1 that is too small to carry IREF pushes the ideal reference's node above the
supply, and the rails guard refuses that operating point. When IREF's node is the only one
outside the rails, the search counts the candidate as failing (for example ``2.5/5.5 um fails
at ss_hot: VBN at 3.120 V, above the supply of 3.0 V`` in the respin's sizing at 40 uA), and any
other node outside the rails stops the run as before (review case R12).

Matching fit
------------

The kit's model adds sw_mm_vth0 / sqrt(WL) times a Gaussian draw to the threshold of
nfet_g5v0d10v5 (8.2 mV um) and draws no other mismatch for that device. The fit places 100
copies at each of three sizes in one netlist, reads the threshold of every copy from one
operating point on the ``_mm`` section and fits sigma(VT) against 1/sqrt(WL) through the
origin. ``nascent-sizer match`` (tt, seed 1, commit a0ffc57) printed:

========= ====== ============== ===========================
W/L (um)  Copies sigma(VT) (mV) sigma(VT) sqrt(WL) (mV um)
========= ====== ============== ===========================
1/1       100    8.459          8.459
2/2       100    4.296          8.592
4/4       100    2.024          8.096
========= ====== ============== ===========================

The fit gives A_VT = 8.467 mV um, 3.3% above the model's coefficient. In the sizer's own tt
session the fit's devices come first in the deck, straight after the header as in
``nascent-sizer match``, so they take the same draws and the sizer's fit gives the same
8.467 mV um (test size-avt-equals-match). The sizer predicts with its own fitted value.
Until commit cdb1112 the fit's devices came after the Monte Carlo copies, and the draws they
took moved with the number of copies: 8.509 mV um behind 40 copies, and 8.751 mV um behind
100 copies, with which the sizer chose M1 = 9/4 um (``nascent-sizer size`` on commit
79b6f4c with confirm_copies set to 100). The fit's own spread, about 5.6% (below), is larger
than M1's 7% of room above the Pelgrom bound, so the fit must not move with anything but its
seed. The current's
spread beyond the VT part is about 0.11% um, which is what the linearisation leaves, so no
A_beta is fitted. On a plain section every copy has the same threshold, and the fit stops
with that reason instead of returning zero. Equal thresholds are told by their printed values,
because the computed deviation of 20 equal values can come out at 1e-16 V.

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
1.875/3.5 um. The figures are those of the M1 step, with the switches at their starting
width of 2 um.

======= ========== =================== ===================== ======= ========= =============== ===========
Corner  gm/I (1/V) Predicted sigma (%) Monte Carlo sigma (%) VDS (V) VDSAT (V) VDS - VDSAT (V) Unit / IREF
======= ========== =================== ===================== ======= ========= =============== ===========
tt      4.234      0.700               0.675                 0.515   0.347     0.169           1.0061
ss_hot  3.261      0.539               0.589                 0.569   0.443     0.126           1.0067
ss_cold 5.069      0.838               0.887                 0.388   0.285     0.104           1.0084
ff_hot  3.383      0.559               0.513                 0.677   0.435     0.242           1.0047
ff_cold 5.273      0.871               0.826                 0.486   0.279     0.207           1.0056
sf      4.284      0.708               0.670                 0.561   0.345     0.216           1.0041
fs      4.155      0.687               0.644                 0.467   0.349     0.118           1.0094
======= ========== =================== ===================== ======= ========= =============== ===========

ff_cold has the highest gm/I and predicts 0.871%, just under the target. At that gm/I the
least area for 0.9% is 24.61 um2, so M1 is 1.07 times the Pelgrom bound. The headroom at
ss_cold (7/3.5 um leaves 0.094 V) and the unit ratio at ss_cold and fs bind as well. At 3 um
no width holds both sigma and headroom at ss_cold: up to 6 um M1 sits less than 0.1 V above
its VDSAT, and from 4.5 um up its predicted sigma exceeds 0.9%.

The Monte Carlo check
---------------------

At every corner the sizer runs 100 copies of the chosen M1 on the ``_mm`` section and
compares their sigma(I)/I with the prediction. Until commit cdb1112 every corner drew with
the margins' seed in the same netlist, so the seven corners took the same Gaussian draws: the
record then read 0.92 to 0.97 of the prediction at every corner, and the seven checks were
one sample of 40 draws. Now corner k of the limits file (counted from 0) draws with the
margins' seed plus k, so tt keeps the matching fit's seed and the seven corners hold
7 x 100 independent draws (tests corner-seed-place, corner-seed-in-deck, and
corner-seeds-draw-apart, which draws the same copies twice with one seed and other copies
with the next).

Each corner's ratio of measured to predicted sigma stays inside 0.75 ... 1.3. The sizer also
pools the corners,

    R = sqrt( sum of measured sigma^2 / sum of predicted sigma^2 )

and holds R inside 0.88 ... 1.13. The band is the 95% spread of R when the prediction is
right. For normal draws the estimated variance of n copies is the true one times
chi^2(n - 1)/(n - 1), so ln R spreads by sqrt(1/(2k)) with k = 7 x 99 = 693 degrees of
freedom: 0.027, or 0.949 ... 1.054 at 95%. The prediction carries the spread of the fitted
A_VT as well. The fit weights sigma(VT) at the three sizes by x = 1/sqrt(WL) (1, 0.5 and
0.25 per um), and each of those sigmas spreads by 1/sqrt(2 x 99), so A_VT spreads by
sqrt(sum x^4) / sum x^2 / sqrt(198) = 0.056. Together ln R spreads by 0.062, which gives
0.886 ... 1.129 at 95%, and the band is that, rounded outward to 0.01. The test
pooled-band-from-spread computes the bounds from the margins and the limits file and fails
if the band differs from them by a rounding step or more. The weights of the corners' unequal
predictions lower the degrees of freedom to about 630, which moves the bounds by about
0.001. The test pooled-hand checks R against a hand calculation, pooled-either-order gives
the corners in both orders, and pooled-band-lower-edge and pooled-band-upper-edge sit just
inside and just outside each edge.

The run that wrote the record gives these ratios:

======= ============================ ===============================
Corner  Measured over predicted      With the prediction x 0.8
======= ============================ ===============================
tt      0.964                        1.205
ss_hot  1.093                        1.366
ss_cold 1.058                        1.323
ff_hot  0.918                        1.147
ff_cold 0.948                        1.185
sf      0.946                        1.183
fs      0.937                        1.172
Pooled  0.982                        1.227
======= ============================ ===============================

The last column takes the record's predictions with an A_VT 20% low. The pooled check fails
there at 1.227 (test avt-low-pooled-fails). ss_hot reads 1.366 and ss_cold 1.323, so both fail
their own band as well, and the test avt-low-corners-pass, which asks that every corner pass
while the pool fails, is a listed miss: with these draws the per-corner check catches this
case too, though not by design. The other five corners read 1.15 to 1.21 and pass. With the
draws of commit cdb1112, before MC4 joined the bias and took its own draws ahead of the
copies, only ff_hot failed its band, at 1.301.

The Monte Carlo was 40 copies per corner until commit cdb1112. With independent seeds at 40
copies, ``nascent-sizer size`` on commit cdb1112 with confirm_copies set to 40 and both bands
opened read sf at 0.509% against 0.708% predicted, 0.719 of it and outside the per-corner
band, with the other corners at 0.84 to 1.11 and the pool at 0.889. That is the band's false
alarm, not a fault of the prediction. Taking the spread of ln(sigma) as sqrt(1/(2(n - 1)))
from the copies and 0.056 from the fit, which every corner shares, one of seven independent
corners falls outside 0.75 ... 1.3 with a probability of about 18% at 40 copies and 1.7% at
100. The per-corner band stays as it is, and the copies went up to 100.

Unit ratio
----------

The plan asks for every unit within 1% of IREF with OUTP at AVDD - 0.3 V. The sizer reads a
unit's current from M1's own drain current, because the OUTP side also carries the unit's
keep-alive current. With the earlier hand-chosen 8/4 um device, fs read 1.09% (review case
N2). The reference cascode's drain sits at VBN while a unit's sits near 3 V, so M1 in the unit
sees a little more VDS, and an M1 close to its VDSAT turns that into current. The sizer holds
the rule at every corner, and the chosen device gives at most 0.94% (fs). The test
unit-ratio-corners reads the same figures from the netlist of the record.

A plain diode copy of M1 as the reference (review case R3) sits at VDS = VGS. The test
r3-diode-rejected puts one in place of the reference slot with M1 at 5.5/4 um, which sits at
its VDSAT at ss_hot. The unit then carries 0.9495 of IREF, so full scale falls to 284.8 uA,
just under the full_scale row, and the sizer's ratio check rejects it. The review's 270 to
282 uA came from the first plan's bias.

The off switch's drain
----------------------

In the first schematic an off switch's drain had nothing to hold it. The off side's cascode
carried only leakage, so its source floated up to within a few tens of millivolts of VCASC
(1.69 V at ff_hot in DC), and when the switch's gate turned on, its gate-drain capacitance
kicked that high-impedance node about 0.5 V further. The peak reached 2.19 V at ff_hot and
2.10 V at ss_hot (review cases N3 and R11), above the 1.95 V that the switch_oxide row allows.

We looked at four fixes.

- A lower VCASC at the fast corners. The drain follows VCASC, so it would have to sit near
  1.4 V at ff_hot, while M1's headroom at ss_cold needs 1.6 V. A generator would need a
  0.2 V process swing the other way from a diode's, and the kick would still ride on it.
- A raised low level of the switch drive. It shrinks the kick in proportion to the gate's
  swing, but the drain still floats to VCASC in DC, and it needs another rail.
- A smaller switch. A 1 um switch has half the gate-drain capacitance, and a probe outside
  the project still read 2.02 V at ff_hot with it.
- A keep-alive current into each cascode's source.

We took the keep-alive current. Each unit cell holds M6 and M7, 0.5/8 um nfet_g5v0d10v5 with
their gates at VBN, from n2p and n2n to VSS. They carry about 0.5 uA (0.44 to 0.61 uA over the
corners), so the off side's cascode stays on and its source sits one VGS below VCASC. The
units' off drains now peak at 1.37 V at most (ff_hot) through any step, and the highest pair of
any switch is the driver's kick on a turning-off gate, 1.73 V at fs.

The cost is small. The keep-alive current flows to OUTP and OUTN alike and does not change
with the code, so it leaves the differential output, the mismatch bench and the levels of the
sndr bench. The fullscale bench reads the differential current, as the full_scale row
describes it (OUTP alone carries 309 to 311 uA at full scale). The reference slot has no
keep-alive device, because it would take its current from the replica's M1. The cell grows
from 245 to 325 um2, and VBN sees 8 um2 more gate per cell, which its decoupling must allow
for. The dummies have VBN at VSS, so their keep-alive devices are off and their drains float
as before: 1.66 V at ff_hot in DC, which is under the row but is the highest DC figure of the
oxide bench.

Switches
--------

The switches are nfet_01v8 at the kit's least length. The sizer takes the narrowest width,
which has the least gate charge, whose drop at 20 uA stays under 50 mV at every corner with
M1's headroom and the unit ratio kept. Each corner tries the widths from 0.5 um up until one
holds there, and the widest of those is taken. The drop binds at ff_hot, where 2 um gives
53 mV, so the switches are 2.25/0.15 um.

Cascode
-------

Settling sets the cascode. Its gate area loads its own source and VCASC, and its length
lowers the cascode's threshold less. The sizer steps the unit with the smallest and the
largest candidate at every corner and draws a straight line through the two settling times
at each corner. The area at which the line meets the 1.8 ns target is the cap, and the
smallest cap over the corners holds.

======= ======================= ===================== ================================================
Corner  Settling, 2/0.5 um (ns) Settling, 8/2 um (ns) 8/2 um fails on
======= ======================= ===================== ================================================
tt      0.916                   1.916                 M1 only 0.048 V above VDSAT, settles in 1.916 ns
ss_hot  0.976                   2.199                 M1 only 0.032 V above VDSAT, settles in 2.199 ns
ss_cold 0.952                   1.785                 M1 only 0.035 V above VDSAT
ff_hot  0.905                   2.111                 M1 only 0.068 V above VDSAT, settles in 2.111 ns
ff_cold 0.875                   1.701                 M1 only 0.060 V above VDSAT
sf      0.893                   1.893                 M1 only 0.054 V above VDSAT, settles in 1.893 ns
fs      0.945                   1.939                 M1 only 0.042 V above VDSAT, settles in 1.939 ns
======= ======================= ===================== ================================================

The cap is 11.10 um2, set by ss_hot at 0.082 ns per um2, which is near the plan's 0.12 ns per
um2 for the whole array. Under the cap the sizer takes the smallest candidate that keeps M1
and the cascode 0.1 V above VDSAT, the unit ratio and twice the rout row at every corner. That
is 2/0.5 um, the kit's least length. The 8/2 um cascode of review case R5 is above the cap and
settles too slowly at ss_hot and fs (test r5-cascode-rejected). It also takes M1's headroom,
because its longer channel raises its threshold and VCASC comes from a fixed diode.

The short cascode still multiplies M1's own resistance, so the output resistance keeps six
times the row (12.1 Mohm at ss_cold in the rout bench). A longer cascode with VCASC raised to
match would give five to eight times more, at the cost of a higher off drain, and the design
does not need it. The planted fault cascode_l_min cuts the cascode to the kit's least length,
which it already has, so it has nothing to cut and stays pending (review case R6).

VDRV and VCASC
--------------

Each bias voltage is set by the length of a 1 um diode-connected nfet_g5v0d10v5 at 5 uA, and
each has a floor and a ceiling at every corner. The sizer measures every candidate's operating
point at every corner and predicts its switch peaks by adding the overshoot of one stepped
point to the candidate's DC levels: the gate's peak over its DC level and the drain's over
its own. The slack of a candidate is its least margin to any of its rules over the corners,
in volts, and the candidate with the largest slack is taken, so the choice sits in the middle
of its window.

VDRV must keep the switches on (an overdrive of 0.1 V at least and a drop of 50 mV at most)
and their peaks under 1.80 V, the row less the oxide margin. VCASC must keep M1 and the
cascode 0.1 V above VDSAT, the unit ratio, the switches' drop and overdrive, because VCASC
lifts their source, and the same peaks.

===================== =============== ============ ======
VDRV level diode (um) Least slack (V) Binding rule Corner
===================== =============== ============ ======
1/3                   -0.119          drop         ff_hot
1/4                   -0.037          drop         ff_hot
1/5                   0.002           drop         ff_hot
1/6                   -0.006          oxide        ff_hot
1/8                   -0.157          oxide        ff_hot
===================== =============== ============ ======

================ =============== ============ ======
VCASC diode (um) Least slack (V) Binding rule Corner
================ =============== ============ ======
1/3              -1.000          ratio        tt
1/4              -1.000          ratio        tt
1/5              -1.000          ratio        tt
1/6              0.002           drop         ff_hot
1/8              -0.077          drop         ff_hot
1/10             -0.189          drop         ff_hot
================ =============== ============ ======

Both steps keep their starting diodes, 1/5 um for VDRV and 1/6 um for VCASC. The window is
narrow at ff_hot. The switches were sized to the 50 mV drop, so a lower VDRV or a higher
VCASC breaks it, and a higher VDRV brings the driver's kick on the gate over 1.80 V. A ratio
rule that fails shows a slack of -1.

The chosen sizes
----------------

The last check runs every rule at every corner on the deck of numbers, with both steps at a
finer time step and the output resistance of the unit at AVDD - 0.3 V.

======= ================== ======= ========= ======== =============== ============= ============= ================ ============ ===========
Corner  M1 VDS - VDSAT (V) VBN (V) VCASC (V) VDRV (V) Switch drop (V) Overdrive (V) Settling (ns) Largest pair (V) Where        Rout (Mohm)
======= ================== ======= ========= ======== =============== ============= ============= ================ ============ ===========
tt      0.173              1.231   1.660     1.529    0.030           0.188         0.915         1.673            up xs_m3_vgb 20.5
ss_hot  0.140              1.243   1.783     1.577    0.046           0.206         0.974         1.718            up xs_m3_vgb 17.9
ss_cold 0.114              1.265   1.621     1.486    0.022           0.199         0.951         1.627            up xs_m3_vgb 12.2
ff_hot  0.239              1.187   1.728     1.576    0.047           0.175         0.906         1.713            up xs_m3_vgb 33.3
ff_cold 0.202              1.214   1.567     1.473    0.022           0.160         0.876         1.614            up xs_m3_vgb 19.3
sf      0.220              1.178   1.606     1.488    0.040           0.144         0.892         1.620            up xs_m3_vgb 32.3
fs      0.121              1.285   1.717     1.567    0.024           0.234         0.944         1.725            up xs_m3_vgb 12.8
======= ================== ======= ========= ======== =============== ============= ============= ================ ============ ===========

The largest pair at every corner is the gate of the stepping unit's M3 against its body in
the step from code 0 (``up xs_m3_vgb``). When the input of M3's driver rises, the driver's
gate-drain capacitance lifts the output above VDRV for about 0.1 ns before it falls. The test
record-step-figures-benches holds the record's tt settling, peak and rout against the settle,
oxide and rout benches of the whole DAC, and the tests record-figures-second-simulation and
record-bias-ss-hot hold its bias nodes and M1's headroom against the hand calculation's
full-scale point.

Devices
-------

Widths are totals. A device with two or more fingers is drawn as that many equal fingers.

============ ================= ====== ====== ======= ===============================================
Device       Kind              W (um) L (um) Fingers Job
============ ================= ====== ====== ======= ===============================================
M1           nfet_g5v0d10v5    7.5    3.5    2       current source, gate at VBN (sized)
M2, M3       nfet_01v8         2.25   0.15   1       switches to OUTP and OUTN (sized)
M4, M5       nfet_g5v0d10v5    2      0.5    1       cascodes, gate at VCASC (sized)
M6, M7       nfet_g5v0d10v5    0.5    8      1       keep-alive current into each cascode's source
buffer       nfet_01v8         0.42   0.15   1       two inverters on VDDL
             pfet_01v8         0.84   0.15   1
driver       nfet_01v8         0.42   0.15   1       two inverters on VDRV, one for each switch
             pfet_01v8         0.84   0.15   1
bias_n       nfet_g5v0d10v5    1.875  3.5    1       copy of M1 at a quarter width, 5 uA
bias_p       pfet_g5v0d10v5    4      1      1       PMOS mirror feeding both generators
vcasc_n      nfet_g5v0d10v5    1      6      1       diode that sets VCASC (sized)
vcasc_cap    nfet_g5v0d10v5    40     10     4       VCASC decoupling, 400 um2 of thick gate
vdrv_level   nfet_g5v0d10v5    1      5      1       diode that sets the follower's gate (sized)
vdrv_follow  nfet_g5v0d10v5    4      0.5    1       VDRV follower and its matched diode
vdrv_load    res_xhigh_po_0p35 0.35   25     1       follower load, 71 squares of xhigh_po
vdrv_cap     nfet_01v8         20     10     2       VDRV decoupling, 200 um2 of thin gate
vbn_cap      nfet_01v8         40     10     4       VBN decoupling (MC4), 400 um2 of thin gate
============ ================= ====== ====== ======= ===============================================

VBN decoupling
--------------

VBN is driven only by the reference's 1/gm, and a full-scale step swings the fifteen D lines
and the cells' switch gates together. Their coupling C_c into VBN lifts it by
V x C_c / C_total, every unit's current moves by gm x dV, and at code 15 the differential
output moves by 15 x dI x 1 kohm. In LSB of 2 x 20 uA x 1 kohm that is
(15/2) x gm/I x V x C_c / C_total, and it decays with R x C_total. The decay is slow, so at
the settling row's 2.5 ns nearly all of the kick is still there. MC4 (``vbn_cap``) is sized so
that a coupling of 5 fF, all of it swinging by VDDL, moves the output by less than 0.1 LSB at
2.5 ns at every corner (margins vbn_coupling_ff and vbn_kick_lsb). It is thin gate because VBN
stays between 1.18 and 1.29 V, far under the 1.95 V of nfet_01v8, and a thin gate gives
7.7 fF/um2 against 2.8 for nfet_g5v0d10v5.

``nascent-sizer decoupling`` (``make decoupling``) reads gm/I of M1 from the full-scale
operating point of the schematic, and R and C at VBN from the admittance of an AC current into
IREF at 10 MHz. Below about 1 MHz VCASC and VDRV follow VBN through bias_n and hide part of
its capacitance, so a lower frequency reads the wrong C for a kick that lasts nanoseconds. The
command fails if the readings at 5 and 20 MHz differ from the one at 10 MHz by more than 5%.
On the schematic of commit d747bc6 it printed:

======= ============ ============ ======== ========== ========= ========== ================
Corner  R_vbn (kohm) C_total (pF) tau (ns) gm/I (1/V) Swing (V) Kick (LSB) Least decap (pF)
======= ============ ============ ======== ========== ========= ========== ================
tt      12.50        4.420        55.3     4.237      1.80      0.0618     1.296
ss_hot  16.33        4.380        71.6     3.276      1.60      0.0433     0.460
ss_cold 10.65        4.545        48.5     5.093      1.60      0.0638     1.354
ff_hot  15.48        4.316        66.9     3.382      1.95      0.0551     1.020
ff_cold 9.96         4.443        44.3     5.268      1.95      0.0819     2.234
sf      12.18        4.373        53.3     4.287      1.80      0.0631     1.368
fs      13.05        4.479        58.5     4.160      1.80      0.0600     1.199
======= ============ ============ ======== ========== ========= ========== ================

ff_cold binds, with the highest gm/I, the full 1.95 V swing and the lowest R. There the kick
asks for 2.23 pF of decap (289 um2 of thin gate), and MC4 gives 3.09 pF. Without MC4 VBN
holds 1.33 pF, and the same 5 fF would move the output by 0.24 LSB.

The extracted array (tests extracted-d-vbn-coupling and extracted-stepping-coupling, on the
layout of commit 82ddb7c) couples 1.270 fF from the D lines into VBN, all of it at their 15
crossings of the VBN bus. The switch gates gp add 2.538 fF (in each cell the gp wire runs 0.35 um
above M1, beside M1's gate bar), and gn, db and dd 0.05 fF together. That is 3.86 fF, under the
5 fF budget, so the kick at ff_cold stays under 0.064 LSB. The switch drains add 5.37 fF
(n2p) and 6.76 fF (n2n), but at a step one rises as the other falls by about as much, and
they are left out of the budget. The settle bench on the extracted array holds all of these
and settles in 1.49 (ff_cold) to 1.75 ns (ss_hot).

The test second-simulation-with-mc4 checks the formula against a transient at ff_cold, with a
15 fF bench capacitor stepping by VDDL into IREF while code 15 is held. The formula gives
0.2450 LSB and the transient 0.2428 LSB. On a copy of the schematic without MC4
(second-simulation-without-mc4) they give 0.7119 and 0.7066 LSB.

Headroom
--------

The stack from VSS to OUTP is M1, the on switch and the cascode. At full scale OUTP sits
0.3 V below AVDD, so it is 2.7 V at the slow corners. VCASC is made by a single long diode
(1/6 um at 5 uA), so it follows the cascode's VGS and adds room for M1. M1 then sees 0.39 to
0.68 V against a VDSAT of 0.28 to 0.44 V, and the switch drops 22 to 47 mV. The cascode has
more than 2 V of VDS at every corner.

VDRV comes from a source follower whose gate is set by a stack of a diode matched to the
follower and a long diode (1/5 um), so VDRV is close to that diode's VGS. It lies between
1.47 and 1.58 V, which keeps the switch gates 0.2 V or more under the row through the
driver's kick and leaves the on switch 0.14 to 0.24 V of overdrive.

Operating points
----------------

Printed by ``nascent-sizer hand-calc`` on the schematic of the committed record, at commit
a0ffc57 and again, with the same figures, on the tree of commit 82ddb7c after MC4 joined the
bias. It runs an ngspice operating point of the whole DAC at full scale (all 15 cells on
OUTP, 1 kohm per side, ideal 20 uA into IREF) and a second point of the reference slot with
one unit cell whose OUTP is held at AVDD - 0.3 V, on the plain corner sections. Its sigma
column takes A_VT from the model's coefficient (8.2 mV um) rather than from a fit. The full
scale is the differential current, which the last columns compare with the hand figure
15 x ratio x 20 uA.

======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== =============== ================== =============== =========
Corner  gm/I (1/V) sigma(I)/I (%) VDSAT M1 (V) VDS M1 (V) VDS switch (V) VBN (V) VCASC (V) VDRV (V) Off drain (V) Ratio  Keep-alive (uA) 15 x ratio x 20 uA Full scale (uA) AVDD (uA)
======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== =============== ================== =============== =========
tt      4.24       0.68           0.347        0.519      0.030          1.231   1.660     1.529    0.779         1.0060 0.523           301.8              301.7           360.0
ss_hot  3.28       0.52           0.443        0.583      0.046          1.243   1.783     1.577    0.934         1.0061 0.484           301.8              301.7           357.3
ss_cold 5.09       0.82           0.284        0.399      0.022          1.265   1.621     1.486    0.614         1.0077 0.438           302.3              302.2           355.7
ff_hot  3.38       0.54           0.435        0.674      0.047          1.187   1.728     1.578    1.006         1.0050 0.607           301.5              301.4           364.9
ff_cold 5.27       0.84           0.279        0.482      0.022          1.214   1.567     1.473    0.679         1.0059 0.580           301.8              301.7           363.5
sf      4.29       0.69           0.345        0.566      0.039          1.178   1.606     1.488    0.831         1.0041 0.569           301.2              301.2           360.9
fs      4.16       0.67           0.349        0.471      0.024          1.285   1.717     1.569    0.729         1.0092 0.481           302.8              302.7           359.7
======= ========== ============== ============ ========== ============== ======= ========= ======== ============= ====== =============== ================== =============== =========

The supply column is the whole current of the AVDD source in the bench, so it includes the
20 uA of the ideal reference, which the bench draws from AVDD too. Without the reference the
block and its loads draw 336 to 345 uA: 301 to 303 uA of signal, 13 to 18 uA of keep-alive
current on both sides, and 20 to 25 uA of bias. That leaves room under the 0.4 mA stretch row.

States outside the rails
------------------------

The load of the VDRV follower is one res_xhigh_po unit of 0.35 x 25 um. The kit models its
body with a voltage coefficient that lowers the resistance as the voltage across it grows, and
past about 290 V the resistance turns negative (214 kohm at 1 V, 6 kohm at 281 V and -23 kohm
at 301 V at 125 C, review case R12). The bias then has a second solution with VDRV near 317 V,
which no chip can reach, and ngspice can converge on it at the hot corners. Nothing in a
bench's figures says so: the level of one code simply reads 100 uA or more off.

Every operating point that we read is therefore held to the supply rails. After each op, dc
sweep or transient whose DC point is used, the run writes its plot to a raw file, and every
node voltage of every DC point must lie between -0.1 V and AVDD + 0.1 V. That is every point
of an op or a sweep and the first point of a transient. A real DC point sits within leakage of
the rails, while the states seen so far lie at 5 V and above, so the margin of 0.1 V
(``rails::margin``) is far from both. The scale of a sweep and the benches' stimulus node CODE,
which runs to 15 V, are left out. A node outside fails the run with the farthest nodes and
their voltages.

================================================ =====================================================
Run                                              Guard
================================================ =====================================================
sizer sessions and ``nascent-sizer match``       every op, dc and tran of a request, against the
                                                 corner's vdd (``ngspice::open_session``)
``nascent-sizer hand-calc`` and ``decoupling``   every op of their decks, the same (``spice::run``)
benches fullscale, mismatch, static, supply,     the bench sources ``benches/rails_guard.ngspice``
settle, rout, oxide and the sndr bench's levels  after each analysis, which runs ``nascent-sizer
                                                 rails`` on the plot and quits with an error if a
                                                 node is outside, so sign-off voids the run
================================================ =====================================================

The benches guard themselves, so the guard holds in sign-off and also where
``nascent-sizer oxide``, ``loop bench`` and ``draws`` run them. The guard script takes the
project's folder from sign-off's ``$ROOT``, which our own runners put into a bench's text in
the same way.

Without help, ngspice's first operating point of the DAC fails plain Newton iteration and
falls back to gmin stepping, and in a DC sweep of the 16 codes most codes need it again,
because each code switches a thermometer input at once. Gmin stepping is the path by which
ngspice reached the high state: on the schematic at ss_hot with seed 10, 11 of the 16 codes
went through gmin stepping and code 1 ended with VDRV at 317.1 V. A ``.nodeset`` of the three
bias nodes near their levels lets Newton's method converge from the start, and the same draw
then needs no gmin stepping at any code and stays inside the rails. The netlister writes
``nodeset.spice`` beside the schematics with the record's predicted tt levels (VBN 1.231 V,
VDRV 1.529 V and VCASC 1.660 V; VBN is the benches' node IREF), sign-off includes it in every
simulation (``[spice] include`` of ``signoff/dac.toml``), and our own runs of the benches
include it too. Note that ngspice ignores a ``.nodeset`` on a node that does not exist without
a word, so the test nodeset-nodes-exist reads all three from a bench's operating point.

The sizer's decks start VDRV and VCASC from the margins' ``nodeset_vdrv_v`` and
``nodeset_vcasc_v`` (1.5 and 1.7 V), because the record does not exist before the sizer has
run, and leave VBN free, because VBN moves with the candidate M1. A trial run of the sizer
with VBN started at 1.25 V (not committed) stopped in the M1 search, when the guard found a
candidate's operating point at ss_cold with IREF at 1961 V. A nodeset far from the solution
can mislead ngspice as well as help it.

The nodeset does not remove gmin stepping everywhere. Over seeds 1 to 40 at the seven corners
(4480 code points of each netlist) the draws below counted these gmin steppings in their logs,
without a nodeset and with VDRV and VCASC alone on commit c81b10f, and with all three on commit
3c1061c. The remaining ones come at ss_cold and ff_hot, and at ss_hot on the extracted array.

================================= ============ ==================
Start                             Schematic    Extracted array
================================= ============ ==================
no nodeset                        3034         3135
VDRV and VCASC                    835          771
VBN, VDRV and VCASC               198          219
================================= ============ ==================

We chose the nodeset over a short power-up transient because it costs nothing, while a
transient would have to run at each of the 16 codes of the static benches. A current sink in
place of the follower's resistor would remove the second state from the design itself, but it
would re-size and re-draw the bias for a hazard that the nodeset and the guard already hold,
so the resistor stays.

``nascent-sizer draws`` steps the 16 codes of the sndr bench's deck on fresh mismatch draws of a
corner's ``_mm`` section, one ngspice run and folder each, and counts the draws that the guard
refuses. These are its counts for seeds 1 to 40 at every corner, on the schematic and on the
extracted array of the committed record, without the nodeset (commit c81b10f with a
``nodeset.spice`` that holds no ``.nodeset`` line, as the benches ran before) and with it
(commit 3c1061c).

======= ==================== ==================== ==================== ====================
Corner  Schematic, without   Schematic, with      Extracted, without   Extracted, with
======= ==================== ==================== ==================== ====================
tt      0 of 40              0 of 40              0 of 40              0 of 40
ss_hot  1 of 40 (seed 10)    0 of 40              0 of 40              0 of 40
ss_cold 0 of 40              0 of 40              0 of 40              0 of 40
ff_hot  0 of 40              0 of 40              0 of 40              0 of 40
ff_cold 0 of 40              0 of 40              0 of 40              0 of 40
sf      0 of 40              0 of 40              0 of 40              0 of 40
fs      0 of 40              0 of 40              0 of 40              0 of 40
======= ==================== ==================== ==================== ====================

Seeds 41 to 240 at ss_hot without the nodeset put one more draw of the schematic outside (seed
70, VDRV at 314.7 V at code 7) and none of the extracted array, and with the nodeset none of
200 of either netlist landed outside. Our seeds did not bring the extracted array onto the high
state, though the review's did once in 40. Its guard reads the extracted netlist's own names,
which the test draws-extracted-forced-high shows on a draw started at VDRV = 316 V.

The nodeset moves every converged point within ngspice's tolerance, so figures can change in
their last printed digit (the sizer's, above). ``signoff run signoff/dac.toml`` on commit
3c1061c against the same run on commit 24bf7fa (one machine, the same extracted netlist) moved
full scale by at most 2.5 nA (ss_hot), rout by 0.038 Mohm (19.452 to 19.490 Mohm at ss_hot),
settling by 2.3 ps (tt), the largest switch pair by 0.6 mV (sf) and five of the 40 sndr samples
by 0.018 dB at most. Every row's worst figure reads as before to the digits that these notes
give (302.38 uA, 0.525%, 13.07 Mohm, 1.746 ns, 1.729 V, 49.043 dB and 47.483 dB), and sndr and
the spur did not move. The guard read 164 plots in that run's benches (7 of fullscale, 40 of
mismatch, 35 of oxide, 28 of settle, 7 of rout and 47 of the sndr bench's levels) and refused
none. On the same tree ``nascent-sizer hand-calc`` reads within 1 mV of the table under
Operating points (VDRV 1 mV lower at ff_cold and sf), and ``nascent-sizer decoupling`` gives the
table under VBN decoupling unchanged.

Sign-off benches on the extracted array
---------------------------------------

Sign-off runs every bench on the array as extracted from its layout, with the junction areas
and the wiring capacitance that the schematic lacks ("Layout of the DAC", Extraction). These
are the figures of ``signoff run signoff/dac.toml`` on commit 82ddb7c, with the full scale
and the settling of the schematic beside them from ``signoff sim signoff/dac.toml fullscale
--schematic`` and ``settle --schematic`` on the same tree.

======= ========================= ================ ========================= ===========
Corner  Full scale (uA)           Largest pair (V) Settling (ns)             Rout (Mohm)
        extracted (schematic)                      extracted (schematic)
======= ========================= ================ ========================= ===========
tt      301.65 (301.73)           1.674            1.567 (0.920)             19.73
ss_hot  301.57 (301.74)           1.713            1.746 (0.980)             19.45
ss_cold 301.97 (302.20)           1.650            1.636 (0.954)             13.07
ff_hot  301.44 (301.44)           1.699            1.567 (0.912)             28.06
ff_cold 301.73 (301.73)           1.608            1.491 (0.881)             13.91
sf      301.18 (301.17)           1.616            1.521 (0.899)             28.58
fs      302.38 (302.67)           1.729            1.616 (0.946)             13.40
======= ========================= ================ ========================= ===========

Extraction costs 0.6 to 0.8 ns of settling, which is what the sizer's settle target of 1.8 ns
kept back for it. The extracted netlist puts 90 fF of wiring on OUTP (its bus and the stubs of
17 cells), and the drawn junctions of the cascode drains add more, all of it beside the 200 fF
of each load, so the output pole is slower. The full scale moves by 0.3 uA
at most, and the largest switch pair by 3 mV. The switches' off drains sit lower on the
extracted array (0.89 V against 1.08 V at tt at code 0), because the drawn junctions leak
to the body, and the largest pair is still the driver's kick on cell 1's M3 when cell 1 steps
alone.

The 40 mismatch samples give a sigma of dev_pct of 0.525% at tt on the extracted array, against
0.670% on the schematic. The extracted netlist lists its devices in another order, so the same
seeds draw other mismatch values; with 40 samples a sigma itself spreads by about 11%. The
sndr bench gives 49.043 to 49.045 dB over the corners and 47.483 dB on its worst sample, against
47.754 dB on the schematic.

``benches/oxide.sp`` reads the six terminal pairs of every switch (both switches of every
unit and dummy, and the replica switch) over the 16 codes in DC and through four steps, each
from the DC point at its starting code: 0 to 15, 15 to 0, and cell 1 alone from 0 to 1 and
back. The largest pair is the driver's kick on cell 1's M3 when cell 1 steps alone, 0.2 to
4 mV above the same pair when all fifteen step, because VDRV droops less. ``nascent-sizer
oxide`` runs the same deck at every corner, on the schematic or on a netlist it is given, and
prints the worst switch, pair, analysis and margin. With the drivers patched onto VDDL it
reports 2.087 V at ff_hot and 2.096 V at ff_cold and exits 1 (review case R2).

``benches/settle.sp`` steps all fifteen inputs on one 0.1 ns ramp and times each direction
from the ramp's midpoint to the last moment the differential output lies outside 1/2 LSB
(20 mV) of its final value. The same measurement on the loads driven by an ideal 300 uA
current step gives 0.6823 ns, which is the single-pole figure with the ramp taken into account
(test settle-single-pole). ``benches/rout.sp`` holds both outputs at AVDD - 0.15 V with
cell 1 on and moves OUTP by 10 mV. Its figure is that of the whole OUTP node, so the other
cells' keep-alive paths (245 to 284 Mohm together) make it 5 to 7% lower than cell 1 alone.
At tt it equals the AC impedance of the same circuit, 19.24 Mohm (test rout-ac-tt).

Mismatch bench
--------------

``benches/mismatch.sp`` sweeps the code from 0 to 15 in one DC analysis with both outputs
held at AVDD - 0.15 V. The current of cell k is the step of OUTP's current from code k - 1 to
code k, and dev_pct compares cell 1 with the mean of the 15 steps. Sign-off runs its 40
samples at tt. To see the other corners, the same 40 samples were run at each corner with
``signoff sim signoff/dac.toml mismatch --schematic --corner C --samples 40`` on the tree of
commit 604c26d, and tt comes from the sign-off run.

======= ============================ ===============================
Corner  Sigma of dev_pct (%)         0.966 x predicted sigma (%)
======= ============================ ===============================
tt      0.670                        0.676
ss_hot  0.532                        0.521
ss_cold 0.798                        0.810
ff_hot  0.548                        0.540
ff_cold 0.821                        0.841
sf      0.677                        0.684
fs      0.662                        0.664
======= ============================ ===============================

The worst, 0.821% at ff_cold, leaves 0.28 points to the specification's 1.1%. One cell
against the mean of 15 spreads sqrt(14/15) = 0.966 times as much as one cell alone, and the
last column applies that to the sizer's prediction for M1. The bench reads within 3% of it at
every corner. This is the Monte Carlo of whole unit cells, with their switches, cascodes and
keep-alive devices, while the sizer's own check runs copies of M1 alone.

Static linearity
----------------

``benches/static.sp`` sweeps the code from 0 to 15 in one DC analysis into the 1 kohm loads,
with input k high from code k on, as the modulator drives the inputs. The level of a code is the
differential output current (V(OUTN) - V(OUTP)) / 1 kohm, and the endpoint LSB is a fifteenth
of the span from code 0 to code 15. That is about 40.2 uA, twice the unit current, because a unit
leaves one side as it joins the other. The DNL of code k is its step over the LSB less one, and
the INL is the level against the line through the end points. The bench prints the largest
magnitude of each (``dnl_lsb`` and ``inl_lsb``), the code where it lies and the 16 levels. A
level that falls from code 0 to code 15 would give the same magnitudes from an output of the
wrong sense, so the bench stops with an error there instead.

These are the figures of ``signoff run signoff/dac.toml`` in the CI run on commit e013951. The
nominal array has no mismatch, and its DNL and INL stay under 1.2e-4 LSB at every corner
(ff_cold is the worst). The rows that matter are the mismatch rows. Sign-off runs their 40
samples at tt, and the sizer's binding corner for sigma(I)/I is ff_cold (0.871% predicted), so
the same 40 samples ran there too with ``signoff sim signoff/dac.toml static --corner ff_cold
--samples 40`` and ``signoff sim signoff/dac.toml mismatch --corner ff_cold --samples 40`` on
the tree of commit cad047f, whose cells and benches are those of commit e013951.

======= ========================= ============= ============= ===================
Corner  Unit mismatch, sigma (%)  Worst DNL     Worst INL     Run
                                  (LSB)         (LSB)
======= ========================= ============= ============= ===================
tt      0.525                     0.0221 (7)    0.0340 (36)   ``signoff run``
ff_cold 0.648                     0.0269 (7)    0.0418 (36)   ``signoff sim``
======= ========================= ============= ============= ===================

The sample that gives the worst figure is in parentheses. Both corners stay under the 0.25 LSB
rows by about a factor of six. As a check of scale, a unit sigma of 0.65% gives each code's DNL a
sigma of about 0.0065 LSB, and the worst of 15 codes over 40 samples lies near four sigma, about
0.027 LSB. The INL of the middle codes spreads sqrt(7 x 8 / 15) = 1.9 times as much, so its worst
of 40 lies near 0.04 LSB.

``tests/static.test`` holds the bench to a calculation in Tcl (``linearity::of``) from the
levels that it prints, and these are its figures in the CI run on commit e013951. On an ideal
DAC of switched currents with one unit 10% short, the bench gives 0.9 / (14.9 / 15) - 1 =
-0.0940 LSB at the short unit's code and an INL of 0.0940 LSB, at code 1 when the short unit is
unit 1 and at code 14 when it is unit 15. On the schematic at tt, unit 1 and then unit 15 get an
M1 of 6.75 um through the record's own size for one unit, which carries 0.8999 of a unit, and
the bench reads 0.0941 LSB of DNL at code 1 and code 15 and the same INL at code 1 and code 14.
One mismatch draw of the extracted array at tt (seed 7) reads 0.0221 LSB of DNL at code 10 and
0.0296 LSB of INL at code 8, in ngspice and in Tcl alike.

The planted fault ``unit_w_halved`` gives unit 8 an M1 of half the width, in the schematic and
the layout alike (review case R8). In the same CI run sign-off's faults check read a DNL of
0.496 to 0.519 LSB over the corners on the extracted array with it (0.519 LSB at ss_cold), so
spec:dnl catches it at every corner. The review expected about 0.48 LSB. We also ran the static
bench on the schematic of the fault's record at tt, ss_hot and ff_cold (our own ngspice runs on
the tree of commit cad047f, not part of the suite). At tt it read a DNL of 0.4996 LSB, so the
halved unit carries 0.483 of a unit rather than 0.5. We expect that the model's width offset,
which is a larger share of a narrower finger, makes the difference, but no run has separated it.
Unit 8 is the mid-scale unit, where a short unit moves the INL least, because half its shortfall
lies on each side of the endpoint line. In those runs that INL was 0.248 to 0.251 LSB, at the
edge of its row, so the catch rests on the DNL.

Supply current
--------------

``benches/supply.sp`` sweeps the 16 codes into the loads and reads the current of the 3.3 V
source, with the ideal reference on a supply of its own so that its 20 uA stays out. Two ammeters
split the current between the loads and the block's own AVDD pin, which feeds only the bias.
``iavdd_ma`` is the largest over the codes, and the split is printed at that code. The current
moves by only 0.07 to 0.17 uA with the code, because every unit's current flows through one load
or the other.

The sizer's record holds the branches of its own operating point from device probes, with one
unit on at AVDD - 0.3 V: the four branches of the bias from AVDD, and a unit's M1 current and
keep-alive currents. The loads then carry 15 x (ratio x 20 uA + both keep-alive currents). In the
CI run on commit e013951 the test supply-schematic-against-record ran the bench on the schematic
at tt and read 340.13 uA (317.70 uA in the loads and 22.43 uA in the bias) against 340.02 uA
(317.59 and 22.43 uA) from the record.

======= ============= ============= ============ ======================================
Corner  AVDD (mA)     Loads (mA)    Bias (mA)    Record: mirror, VCASC, gate, VDRV (uA)
======= ============= ============= ============ ======================================
tt      0.3414        0.3183        0.0231       4.75, 4.90, 4.47, 8.30
ss_hot  0.3387        0.3171        0.0216       4.65, 4.68, 4.05, 7.46
ss_cold 0.3371        0.3162        0.0209       4.60, 4.61, 3.92, 7.03
ff_hot  0.3460        0.3203        0.0257       4.91, 5.21, 4.91, 10.24
ff_cold 0.3448        0.3199        0.0248       4.90, 5.15, 4.79, 9.41
sf      0.3421        0.3190        0.0231       4.84, 4.97, 4.63, 8.08
fs      0.3411        0.3179        0.0232       4.69, 4.85, 4.32, 8.74
======= ============= ============= ============ ======================================

The first three columns are the extracted array's in ``signoff run`` (CI run on commit e013951),
the last the record's branches on the schematic: the mirror's diode MP1, MP2 into VCASC's diode,
MP3 into the follower's gate and the follower MF1 into VDRV's load. The worst is 0.346 mA at
ff_hot, under the 0.4 mA stretch row. The VDRV follower is the largest branch of the bias and
the one that grows most at ff_hot, where VDRV is highest and the load's resistance lowest. The
extracted bias draws 0.5 to 1 uA more than the schematic's branches add up to, and the loads 0.6
to 0.7 uA more.

In ``signoff sim`` on two cores (``taskset -c 2,3``, while a CI run held cores 0 and 1) the
static bench with its 40 samples took 79 s and the supply bench 20 s, each with its extraction.

A respin
--------

A respin changes the specification's operating conditions and its limits, and nothing else.
The conditions live in ``design/conditions.tcl`` (unit current, load resistance and capacitance
per side, sample rate). The sizer copies them into the record's ``conditions`` line, and the
netlister writes them into ``conditions.spice`` as ``.param iunit rload cload tsample``, which
every bench takes through sign-off's ``[spice] include``. The array script draws the VSS and
output buses at 150 and 200 uA of full-scale current per um of width, which gives the 2.0 and
1.5 um of the committed layout and keeps the drop along the column the same share of the output.
On the work tree of the commit that moved the conditions into that file, a fresh sizing wrote
the committed record with only the header and the conditions line added.

``make respin SPEC=tests/cases/respin`` sizes, netlists, draws, checks and signs off a second
specification of ours: 15 uA units into 1.2 kohm and 150 fF per side at 200 MS/s, with a full
scale of 225 uA within 5% and the other rows of the DAC's table. It took 7 min 55 s under
``taskset -c 4-7`` on the same work tree. The sizer chose M1 at 10.5/4 um (the DAC's is
7.5/3.5 um, because a smaller current gives a higher gm/I and so more mismatch for the same
area), and the same switches, cascode and bias diodes as the DAC. Sign-off on the extracted
respin gave:

=============== ============================== ==========
Row             Worst (where)                  Limit
=============== ============================== ==========
full_scale      226.88 uA (fs)                 213.75 ... 236.25
unit_mismatch   0.838% (tt, 40 samples)        1.1
dnl, inl        8.3e-5, 1.5e-4 LSB (ff_cold)   0.25
dnl_mismatch    0.0249 LSB (tt sample 31)      0.25
inl_mismatch    0.0429 LSB (tt sample 16)      0.25
rout            17.9 Mohm (ff_cold)            2
settling        1.896 ns (ss_hot)              2.5
sndr            49.04 dB (ss_hot)              40
sndr_mismatch   47.26 dB (tt sample 28)        40
switch_oxide    1.672 V (fs)                   1.95
sndr_transient  not measured (no system bench) 40
=============== ============================== ==========

DRC, LVS, extraction and the LEF check passed, and the stretch rows read 18777 um2, 0.2585 mA
and 45.5 dB.

Three other specifications did not size, and each stopped with its reason:

* 40 uA into 500 ohm and 150 fF: switches of 7.75 um hold their drop, but no VDRV level diode
  keeps the switches' oxide peak under the sizer's 1.8 V ceiling at ff_hot (the best misses by
  0.289 V) while it keeps their overdrive at ss_hot. A larger current puts M1's drain and VCASC
  higher, and the cascode stays at its smallest size, so the window between overdrive and oxide
  closes.
* 25 uA into 800 ohm and 250 fF: the VDRV that keeps the oxide peak leaves the switch drop 25 mV
  over its 50 mV margin at ff_hot, because the switch width is chosen before VDRV.
* 10 uA into 2 kohm and 100 fF: the largest M1 of the grid converged at ss_cold with IREF at
  2331 V (the res_xhigh_po hazard of review case R12), which the rails guard refused, so the
  run stopped before the search.

Two of the sizer's steps were changed on the way without moving the DAC's record: the switch
step now holds a width only to its drop and M1's headroom, and the cascode step leaves the
switches' overdrive and oxide peaks to the VDRV step, because VDRV, sized after both, is what
sets them. The switch grid runs to 8 um, and a candidate M1 too small to carry IREF, whose
ideal source then drives VBN above the supply, counts as failing instead of stopping the run.
