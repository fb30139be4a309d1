Design review findings
======================

This is the project's own table of the design review of the first plan, with the cases of
the second review, of the review of the second-release plan, of the review runs on the sized
current source and on the extracted array, those found while sizing, and those of the bandgap's
plan and proof of concept.
Each row gives the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. Where that
test belongs to a part not built yet, the row names the part and says that the test is not
written yet. Figures name the run that made them.

Design review of the first plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The printed post-decode C1 = CF0·CL1 + CL0·(CF0 + CL1) disagrees with the
       loop-unrolled modulator in 2720 of 4096 cases at q = 4. The bar over CL0 was lost in
       the text.
     - high
     - Implement C1 = CF0·CL1 + !CL0·(CF0 + CL1).
     - ``nascent-sizer modulator equivalence``: the Tcl enumeration at q = 1 ... 6 and the
       Yosys proofs of the stage at q = 1 ... 6 and of the MASH by induction, all equal
       (test command-equivalence). The printed decode differs in 2720 of 4096 cases at q = 4
       (test enumeration-printed-decode) and fails both Yosys proofs (test
       formal-printed-decode). The fault decode_cl1_equivalence is caught by sign-off's
       faults check.
   * - R2
     - With the driver on VDDL the on switch's gate reaches 1.95 V in DC at ff and 2.04 to
       2.12 V in a full-scale step. The off switch's drain reached 2.04 V at ff_hot.
     - high
     - The driver runs from VDRV, made by a follower from AVDD. The drivers in dac_unit are
       on VDRV, and the dac schematic has the follower with 200 um2 of thin-oxide gate as
       decoupling. The sizer sets VDRV (1.47 to 1.58 V) between the switches' overdrive and
       their peaks ("Sizing of the output stage", VDRV).
     - ``nascent-sizer oxide`` runs the oxide bench (six pairs of every switch, 16 codes in DC,
       both full-scale steps and cell 1 alone) at every corner and exits 0 on the schematic,
       1.73 V at worst (test oxide-committed). With the drivers patched onto VDDL it
       reports 2.087 V at ff_hot and 2.096 V at ff_cold and exits 1 (test
       oxide-r2-drivers-on-vddl). The switch_oxide row passes on the schematic at all seven
       corners in sign-off.
   * - R3
     - A plain diode copy of M1 sits at VDS = VGS, and full scale falls to 270 to 282 uA
       at ss_hot and other corners.
     - high
     - The copy of M1 in dac_ref sits under an always-on replica switch and a replica
       cascode, with its gate from the top of the stack.
     - The fullscale bench on the schematic passes at all seven corners, 301.97 uA at
       ss_hot and 302.45 uA at ss_cold (``signoff sim signoff/dac.toml fullscale
       --schematic`` on commit 6c81cc7). The sizer holds every unit within 1% of IREF at every
       corner. With a plain diode copy of M1 in place of the reference slot and M1 at its
       VDSAT at ss_hot (5.5/4 um), the unit carries 0.9495 of IREF and the sizer's ratio check
       rejects it (test r3-diode-rejected). Full scale is then 284.8 uA, just under the row
       (test r3-diode-full-scale). Before our runs started from the kit's ngspice start-up
       file it read 285.2 uA and the test was a listed miss.
   * - R4
     - The plain corner sections set MC_MM_SWITCH to 0, so a Monte Carlo run shows no
       mismatch and the A_VT fit comes out zero. ``set rndseed`` did not repeat.
     - high
     - Mismatch runs load the ``_mm`` sections and set the seed with ``.option seed`` or
       ``setseed``. The confirmation is two-sided.
     - ``nascent-sizer match`` fits A_VT = 8.467 mV um at tt, within 10% of the 8.2 mV um
       that the test reads from the kit's model file (test match-avt-model), and the sizer's
       own fit, whose devices now take the same draws, gives the same figure (tests size-avt,
       size-avt-equals-match). A fit on the plain section stops with its reason (test
       match-plain-fails). Two fresh runs with one seed give the same draws and another seed
       gives other draws (tests match-same-seed, match-other-seed). Each corner now draws its
       Monte Carlo copies with its own seed (test corner-seeds-draw-apart), and the check
       fails on either side of each corner's band and of the pooled band (tests
       confirmed-upper-edge, confirmed-lower-edge, pooled-band-lower-edge,
       pooled-band-upper-edge). At tt the prediction of 0.700% meets a Monte Carlo sigma of
       0.675% (test size-prediction-tt), and the corners pooled read 0.982 of the prediction
       (record of commit 894f6c7).
   * - R5
     - An 8/2 cascode settled in 2.3 to 3.0 ns and failed at five corners; with an
       undecoupled VCASC it took 7.3 to 9.3 ns.
     - high
     - The sizer caps the cascode's gate area from the settling of its smallest and largest
       candidates (11.1 um2 for a target of 1.8 ns, set by ss_hot) and takes 2/0.5 um.
       VCASC has 400 um2 of thick-oxide gate as decoupling in the dac schematic.
     - In the sizer's own stepping deck an 8/2 um cascode settles in 2.18 ns at ss_hot and
       1.93 ns at fs and is rejected at both (test r5-cascode-rejected). The settle bench, in
       both directions from the DC point at each starting code, passes on the schematic at
       all seven corners, 0.98 ns at worst (ss_hot). The extracted array is not drawn yet.
   * - R6
     - A 0.5 um cascode still gives 12 to 104 Mohm against the 2 Mohm row, so the
       cascode_l_min fault cannot fail it.
     - medium
     - None to the design, which is never weakened to catch a fault.
     - The sized cascode is already 2/0.5 um, the kit's least length, so the patch has
       nothing to cut and fault:cascode_l_min stays pending with that reason. The rout bench
       gives 12.1 to 29.1 Mohm over the corners with it, and ``tests/rout.test`` checks the
       bench against an AC impedance at tt.
   * - R7
     - A full-scale 8-bit sine gives y from -1 to 17, and a 4-bit register wraps the
       excursions into 15-LSB glitches.
     - medium
     - Clamp the input to 16 ... 223 ahead of the look-ahead adder in the RTL and the model.
     - The model clamps and a full-scale sine stays in 0 ... 15 (test
       mash-full-scale-sine), and without the clamp the model stops on a code outside
       0 ... 15 (test mash-unclamped). Under Icarus Verilog the RTL keeps the codes in
       0 ... 15 and equals the model in every sample for the inputs 0, 15, 16, 223, 224 and
       255 (test rtl-edge-inputs) and for a full-scale sine (test rtl-full-scale-sine).
       The d_cosim run takes a tone that reaches past the clamp (test cosim-tone).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The plan leaves the SNDR tone open. A DAC with a cubic INL of 0.25 LSB peak passes
       both static rows, and its third harmonic lies in band for a 3 MHz tone (SNDR about
       35 dB) but at 50 MHz, out of band, for a band-edge tone (about 49 dB). The system
       bench can hide distortion the same way.
     - high
     - The sndr and system benches use one fixed tone, coherent, near the full clamp range
       and below 3.3 MHz (a fifth of the 16.7 MHz band edge), so that harmonics 2 to 5 fall
       in band. The band-edge tone runs separately and only for spur_db.
     - The sndr bench takes a 3.27 MHz tone (67 cycles in 4096 samples) over input codes
       17 ... 222, with harmonics 2 to 5 in band (test tone-in-band), and a 16.65 MHz tone
       for spur_db alone ("The behavioural loop", The tones). The system bench is not written
       yet, and the sndr_transient row's pending reason carries the rule. In the loop a
       cubic INL of 0.249 LSB gives 35.9 dB on the low tone and 47.6 dB on the band-edge tone
       (test s1-cubic-inl).

Design review of the second-release plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The record has one ``m1`` role for all 15 units, both dummies and the reference copy,
       so the unit_w_halved patch would halve M1 everywhere. The mirror ratio stays at 1 and
       the fault goes uncaught. Halving one cell alone should give about -0.48 LSB.
     - high
     - The record gives one unit sizes of its own with an instance line (``instance 8 m1 w
       3.75``). The netlister writes a subcircuit ``dac_unit_8`` for it and the array script
       draws that cell in unit 8's slot ("Layout of the DAC", A unit of its own size).
     - Only XU8's line and the new subcircuit differ in the netlist, whose M1 line is the only
       one apart from the unit cell's (test netlist-own-unit). The layout check places
       ``dac_unit_8`` in slot 4 and passes (test layout-check-own-unit). A unit past 15, a device
       that a unit cell lacks and a garbled size fail with their messages (tests
       record-instance-unknown-unit, -unknown-device and -garbled). The unit_w_halved fault
       halves unit 8's M1 and fails spec:dnl at every corner of the extracted array, 0.496 to
       0.519 LSB (sign-off's faults check in the CI run on commit e013951).
   * - R9
     - VBN sees 9.6 to 15.2 kohm into about 1.2 pF of M1 gates (11 to 17 ns). With 15 fF of
       coupling from the D lines a full-scale step at ff_cold is still 0.67 LSB off 2.5 ns
       after the input's midpoint.
     - high
     - VBN decoupled on chip by MC4 in the bias, 400 um2 of thin gate (3.09 pF at 10 MHz,
       4.3 to 4.5 pF at VBN in all), sized so that 5 fF of coupling moves the output by under
       0.1 LSB at 2.5 ns at every corner ("Sizing of the output stage", VBN decoupling). VBN
       runs on met3 between two VSS lines under a met4 VSS cover, and each D line crosses it
       once at a right angle ("Layout of the DAC", Buses).
     - ``nascent-sizer decoupling`` on the schematic of commit d747bc6: the worst kick is
       0.082 LSB at ff_cold, and a transient through a 15 fF bench capacitor agrees with the
       formula within 1% with MC4 and without it (tests second-simulation-with-mc4 and
       -without-mc4). On the extracted array of commit 82ddb7c the D lines couple 1.270 fF
       into VBN against 1.546 fF from the drawn crossings (test extracted-d-vbn-coupling),
       and all the stepping nets 3.86 fF (test extracted-stepping-coupling). The settle bench
       on the extracted array settles in 1.49 ns at ff_cold and 1.75 ns at ss_hot, the worst
       corner (``signoff run`` on commit 82ddb7c). ``nascent-sizer layout-check --extracted``
       reports the D-to-VBN coupling as well and fails at the 5 fF budget (test
       layout-check-built, 1.270 fF on commit 1036a49).
   * - R10
     - An off switch's drain floats up slowly, so a back step taken 20 ns after the forward
       step peaked at 1.73 V against 2.21 V after a long hold, and one cell stepping alone
       peaked 11 mV above all fifteen.
     - high
     - The settle and oxide benches start each direction from the DC operating point at its
       starting code, and the oxide bench adds one cell stepping alone.
     - Both benches are written and pass on the schematic at every corner. With the keep-alive
       current the drains no longer float, and cell 1 alone peaks 0.2 to 4 mV above all
       fifteen (``nascent-sizer oxide``). On the extracted array (``signoff run`` on commit
       82ddb7c) the settle bench reads 1.57 ns at ff_hot and the oxide bench's largest pair
       is 1.70 V at ff_hot.

Review runs on the schematic of the sized current source
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Through a full-scale step from the DC point at its starting code, the off switch's
       drain peaks 2.098 V at ss_hot and 2.216 V at ff_hot. It sits at 1.59 and 1.69 V in
       DC and is kicked about 0.5 V higher when its gate turns on.
     - high
     - The keep-alive current of case N3.
     - The oxide bench at every corner, ss_hot and ff_hot included (``nascent-sizer oxide``,
       test oxide-committed): the units' off drains peak at 1.37 V at most, and the
       largest pair of any switch is 1.72 V at ss_hot and 1.71 V at ff_hot. On the extracted
       array (``signoff run`` on commit 82ddb7c) the largest pair is 1.71 V at ss_hot and
       1.70 V at ff_hot, and 1.73 V at fs, the worst corner.

Review runs on the extracted array
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - At ss_hot, one of 40 draws of the schematic (code 0) and one of 40 of the extracted
       array (code 13) settled on an operating point with VDRV at 316.6 and 312.9 V, so that
       code's level read 162 and 90 uA off. The res_xhigh_po model's voltage coefficient
       turns the VDRV load's resistance negative past about 290 V.
     - high
     - Every operating point that we read is held to the rails with 0.1 V of margin, and a
       run outside fails with the nodes named: the sizer's sessions, ``match``,
       ``hand-calc`` and ``decoupling`` in Tcl, and the benches fullscale, mismatch, static,
       supply, settle, rout, oxide and the sndr bench's levels in ngspice, through
       ``benches/rails_guard.ngspice``. A ``.nodeset`` starts ngspice at the record's levels
       of VBN, VDRV and VCASC in every bench, and at the margins' VDRV and VCASC in the
       sizer's decks, which keeps most points out of the gmin stepping that led to the high
       state ("Sizing of the output stage", States outside the rails).
     - A bench forced onto the high state with ``.nodeset v(xdut.vdrv)=316`` at ss_hot fails
       the guard naming xdut.vdrv (test bench-r12-outside). Nodes just inside and just past
       the margin at both rails pass and fail (tests check-margin-top and
       check-margin-bottom), and garbled or missing raw files fail (the reader- tests). With
       the nodeset, 40 fresh draws of the 16 codes at ss_hot land inside the rails on the
       schematic and on the extracted array (tests draws-schematic-ss-hot and
       draws-extracted-ss-hot). Without it our seed 10 puts VDRV at 317 V at code 1 on the
       schematic and the guard refuses the draw (test draws-without-nodeset). Over seeds 1 to
       40 at all seven corners (``nascent-sizer draws``), the schematic had 1 of 280 draws
       outside without the nodeset (commit c81b10f) and none with it (commit 3c1061c), and the
       extracted array none either way. Seeds 41 to 240 at ss_hot gave one more outside on
       the schematic without the nodeset (seed 70) and none of 400 with it.

Found while sizing
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A first VDRV follower took its pull-down from a copy of M1 at VBN. With the ideal
       20 uA source the operating point at ss_cold and fs settled with IREF at 13 V and
       VDRV at 0.64 V. A higher VBN made the pull-down stronger, which lowered VDRV and
       starved the replica switch, so VBN rose further.
     - high
     - The follower's load is a resistor (res_xhigh_po, 25 um), so a rising VBN can only
       raise VDRV.
     - The fullscale bench at ss_cold and fs, 302.67 and 303.27 uA.
   * - N2
     - The unit current was 1.09% above IREF at fs with OUTP at AVDD - 0.3 V, just outside
       the plan's 1% rule for VBN, with the hand-chosen 8/4 um M1. The unit's cascode drain
       sits near 3 V and the reference's at VBN, so M1 in the unit sees about 40 mV more VDS.
     - low
     - The sizer holds the rule at every corner as one of its checks. The chosen 7.5/3.5 um
       M1 gives at most 0.98%, at fs (``nascent-sizer size``, "Sizing of the output stage",
       Unit ratio).
     - The test unit-ratio-corners on the netlist of the record, and the sizer's check just
       past 1% on either side (test failures-ratio).
   * - N3
     - A first transient of the dac schematic at ff_hot (all 15 inputs stepped together,
       1 kohm and 200 fF per side) shows the drain of an off switch at 1.69 V after a long
       off time and 2.19 V just after its gate turns on, above the 1.95 V thin-oxide limit.
       The same step at ss_hot peaked at 2.09 V and at tt at 1.75 V in an exploration run
       that is not committed. The ff_hot step is the test oxide-probe-ff-hot.
     - high
     - Each cascode's source gets a keep-alive current of about 0.5 uA from a 0.5/8 um
       nfet_g5v0d10v5 at VBN, so the off side's cascode stays on and its source sits at
       VCASC less one VGS ("Sizing of the output stage", The off switch's drain).
     - The test oxide-probe-ff-hot now reads 1.34 V at ff_hot and has left the listed misses.
       The oxide bench puts the units' off drains at 1.37 V at most, and the switch_oxide row
       passes on the schematic at all seven corners.
   * - N4
     - Sized for other operating conditions (``make respin``), the sizer stopped at 40 uA
       into 500 ohm (no VDRV level diode kept the switches' oxide peak under 1.8 V at ff_hot
       while holding their overdrive, best 0.289 V over), at 25 uA into 800 ohm (the switch
       drop 25 mV over its margin once VDRV was set) and at 10 uA into 2 kohm (the largest M1
       converged at ss_cold with IREF at 2331 V). On the way, the switch step also refused
       every width at 40 uA because it judged the overdrive, which the later VDRV step sets.
     - medium
     - The switch step holds a width only to its drop and M1's headroom, the cascode step
       leaves the overdrive and the oxide peaks to the VDRV step, and a candidate M1 whose
       ideal reference drives VBN above the supply counts as failing. The committed record is
       unchanged by all three. The higher currents need the switch width and VDRV sized
       together, which the sizer does not do yet ("Sizing of the output stage", A respin).
     - ``make respin`` on 15 uA into 1.2 kohm and 150 fF sizes, draws and signs off with
       every binding row met but sndr_transient, which has no bench yet; the test
       respin-full-scale holds its full scale at tt within 5% of 15 units in CI.
   * - N5
     - The core on the schematic, trimmed by the iref bench, fails 9 of 40 mismatch draws at
       tt: four have no working point and oscillate, three stop ngspice and two read IREF
       rising between codes 31 and 32. An oscillating draw makes the bench's transient crawl
       (13.6 us of 365 us in five minutes).
     - high
     - Not fixed yet. The offset between the core's two sides (the R2s, the mirror and the
       pair) must stay well under the 9 mV that 5% of PTAT current tolerates, and the trim's
       MSB must not overtake the lower bits under mismatch. The resistor units went from 2 to
       6 um wide, which took the failing draws at tt and 27 C on seeds 1 to 12 from 4 to 1. CI
       does not run the bandgap's sign-off until the rest is fixed, and the mismatch rows stay
       pending.
     - The first ``signoff run signoff/bgr.toml`` on the work tree after the core was drawn
       ("The bandgap", The iref bench). The bench refuses the rising draws by its falling check
       (test iref-flat-step and the cases of review case B5).
   * - N6
     - The datasheet called the tt-only mismatch rows the worst over the corners; ff_cold
       reads 22 to 23% more.
     - low
     - The datasheet says tt only and gives ff_cold's figures.
     - Test datasheet-mismatch-tt.

Design review of the bandgap plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The plan took VBE at 5 uA, but the diodes carry only the PTAT part. With that weight
       ff at 125 C read -6.71% after a perfect 27 C trim.
     - high
     - ``nascent-sizer bgr size`` takes VBE and dVBE at the diodes' own current from the
       characterisation and chooses the one weight that balances the worst ends over every
       corner.
     - The record ``design/bgr/sizing.tcl`` gives weight 0.0510 with Q1 at 1.02 uA, and the
       ends ss at -40 C (-2.96%) against ff at 125 C (-2.99%). The weight is the same with
       the corners in either order (test bgr-balance-orders), and an ideal core in ngspice on
       the kit's PNPs agrees with the sizer's bow at tt within 0.015% (test bgr-ideal-core).
   * - B2
     - The best weight leaves about 0.6% of the iref row for the trim step, the line row and
       mismatch.
     - high
     - The trim moves R2 on both sides, and the sizer writes the iref row's budget at every
       corner and says where it does not close.
     - The budget in the record closes at tt, sf, fs and the ss corners (0.035% to spare at
       ss) and misses at ff_hot and ff_cold by 0.203%, with the line row and half a trim step
       taken whole and no curvature correction yet. The iref_mismatch row on 40 samples needs
       the core of the next part and is not run yet.
   * - B3
     - Stretching l alone scales the mismatch term, and reset and alterparam can redraw
       mismatch.
     - medium
     - ``nascent-sizer bgr stretch`` keeps w l as drawn for every res_xhigh_po body.
     - One draw at 27 C on tt_mm is the same after reset, after alterparam and reset and with
       the netlist stretched by k = 1, and stretched to 125 C each body keeps its share of the
       draw within 4e-9 (tests in ``tests/bgr_resistor.test``). A run that holds its draw
       across the trim search and the temperature steps needs the iref bench of the next part.
   * - B5
     - Resistor units 0.35 um long reached states at 5 to 33 V, and trim searches read 19.7 to
       20.1 uA at code 0 with every node inside the rails.
     - high
     - The stretch refuses units under 1.41 um wide or 3 um long, and the sizer's unit is
       6 um wide and 39.9 um long.
     - The narrow and the short unit are refused with their messages (tests in
       ``tests/bgr_resistor.test``). The trim curve with a point out of order belongs to the
       iref bench of the next part and is not written yet.
   * - B6
     - l sqrt(k) and w / sqrt(k) miss R(T) by +0.26% at -40 C and -0.56% at 125 C.
     - medium
     - l and w are solved from the model's effective dimensions so that the body is k times
       its drawn value with w l kept.
     - The stretched bodies land within 0.00001% of the hand ratio at -40, 27 and 125 C at
       tt, ss_hot and ff_hot, where the square-root stretch misses by up to 0.80% at 125 C
       (tests in ``tests/bgr_resistor.test``).
   * - B4
     - After a 27 C trim the 125 C end of 17 draws at tt averaged -1.75% with a sigma of
       1.09%.
     - high
     - Not built yet. The record's mismatch term comes from the kit's coefficients (R1 and R2
       bodies, Q1 against Q2 and the amplifier's pair) and gives 3 sigma of 0.31% at 125 C at
       tt, far under the proof of concept's spread, so the fitted figure of the third part is
       needed before the budget can be trusted there.
     - Not written yet: the predicted and measured sigma of the drift and iref_mismatch on
       40 samples.

