Layout of the DAC
=================

The DAC is one row of eighteen slots with the bias beside it, all inside one p+ tap ring. Every
cell is drawn by a Magic Tcl script in ``layout/`` from the sizing record, with the kit's device
generators for the transistors and the resistor, so a new record gives a new layout with no hand
edits. ``layout/dac.tcl`` sources the scripts of the unit cell (``dac_unit.tcl``), the reference
slot (``dac_ref.tcl``) and the bias (``dac_bias.tcl``), draws each once in the same Magic session
and places them. ``make layout`` writes the GDS of ``dac_unit``, ``dac_ref`` and ``dac`` into
``build/layout``.

.. figure:: figures/dac_column.png
   :width: 100%

   The column with the bias at its east end. This picture is a generated file: ``make pictures``
   draws it with ``layout/picture.py`` (KLayout and the kit's layer colours) from the GDS that
   ``make layout`` writes, here on the tree of commit 82ddb7c.

The column
----------

The column runs along x. The reference slot sits in the middle, the even cells run west of it
and the odd cells east of it, and a dummy ends each side:

======== ======== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ========
Slot     0        1     2     3     4     5     6     7     8     9     10    11    12    13    14    15    16    17
======== ======== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ========
Instance XDUMMYA  XU14  XU12  XU10  XU8   XU6   XU4   XU2   XREF  XU1   XU3   XU5   XU7   XU9   XU11  XU13  XU15  XDUMMYB
======== ======== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ========

Every slot has the unit's pitch of 16.79 um (the 15.49 um cell and 1.3 um of space), the
reference slot too, so cells k and k + 1 always sit at the same distance either side of the
reference. A linear gradient along x then cancels at every even code. The reference cell is
narrower than a unit and is centred in its slot, with its M1 at the same height as the units'
M1. The dummies are whole unit cells with their D input and VBN tied to VSS, as in the
schematic, so both outer units see the same neighbours as the inner ones.

The bias (``dac_bias``: the VCASC and VDRV generators, the three decoupling capacitors MC2, MC3
and MC4, and the follower's load) sits 3 um beyond the east dummy, where its 67.7 x 29.3 um do
not stretch the column. It is taller than the unit cells (20.8 um), so the buses over the column
run above the bias too.

.. figure:: figures/dac_unit.png
   :width: 40%

   The unit cell, 15.49 x 20.82 um. A generated file, drawn by ``make pictures`` like the column
   above, on the tree of commit 82ddb7c.

In the unit cell M1 sits at the lower left over its two keep-alive devices, with the switches
and then the cascodes above it and the logic column (two buffers on VDDL and two drivers on
VDRV) to the east. OUTP, OUTN, VCASC and VDRV leave the cell as met2 stubs through its top edge,
and D, VBN and VDDL as met2 stubs and VSS as a met1 rail through its bottom edge.

Buses
-----

Each unit cell brings its nets to its top and bottom edges as straight stubs, and the top level
extends every stub to its bus. The buses run the length of the column and the bias, so every cell
sees the same wire.

=========== ============= ========== =================================================================
Net         Layer         Width (um) Place
=========== ============= ========== =================================================================
OUTP        met3          1.5        first row over the cells
OUTN        met3          1.5        second row over the cells
VCASC       met3          1.0        third row over the cells
VDRV        met3          1.0        fourth row over the cells
VSS         met1 and met3 2.0 each   under the cells, touching the unit cells' bottom guard rings
VBN (IREF)  met3          0.6        under the VSS bus, between it and a VSS shield, under met4 VSS
VSS shield  met3          0.6        under VBN
VDDL        met3          1.0        lowest row
=========== ============= ========== =================================================================

The two VSS layers are joined by two arrays of via1 and via2 (1.2 x 1.4 um each) in every unit's
slot, so they share the current along the column. Inside each unit cell both M1 source stripes
strap to the VSS side of M1's guard ring on met1, and the cell's VSS rail reaches the bus from
there.

VBN is the quietest and slowest node of the block, so it runs between two met3 VSS lines with a
met4 VSS cover over all three, tied to them at both ends. The D lines come out of the bottom of
each cell on met2 and cross the VDDL, VBN and VSS rows at right angles to the pins below the ring.
Inside the cell the D input enters the buffer in the logic column, 9 um from the M1 gate.

Ports
-----

Every port is labelled on metal in the top cell.

============== ===== ==============================================================
Port           Layer Place
============== ===== ==============================================================
D1 ... D15     met2  the end of each D line, under the guard ring
OUTP, OUTN     met3  the west end of their buses
IREF           met3  the west end of the VBN bus
VDDL           met3  the west end of its bus
AVDD           met2  over the guard ring, at the bias
VSS            met1  the strap from the VSS bus to the guard ring, under the reference
============== ===== ==============================================================

The guard ring is one p+ tap ring, 0.6 um wide on li and met1, around every device of the block.
It is tied to the VSS bus at one place, by a 1 um met1 strap under the reference slot, which
carries the VSS label, so no bus current flows round the ring.

The two dummies are alike, so LVS matches them either way round and their inner nets would come
out of extraction with made-up names. The unit cell labels the nets that the oxide bench probes
(n1, n2p, n2n, gp, gn), and the top cell labels those of each dummy again (``xdummya_gp`` and so
on), because labels inside a subcell do not survive the flattening before extraction.

The LEF abstract
----------------

``make lef`` reads the built ``dac.gds`` back into Magic and writes ``build/lef/dac.lef`` with
``lef write -hide``. The GDS keeps the labels but not Magic's port numbers, so the script first
numbers them in the schematic's order with ``readspice``, and it fails unless the abstract's pins
are exactly the schematic's ports in that order. Each pin is the metal under its label (the
table above), and every other shape of the block lies under an obstruction that covers the cell
on each layer, with the pins cut out. The committed copy in ``views/`` must equal the one just
built (sign-off's rebuilt check), and sign-off's lef check holds it to the layout. In ``signoff run signoff/dac.toml`` on the
work tree of the commit that added this section, the check read 21 pins, no metal outside a pin
or an obstruction, and a size of 376.07 by 48.17 um.

The layout check
----------------

``make layout`` ends with ``nascent-sizer layout-check``, which reads ``build/layout/dac.gds``
with KLayout (``layout/check.py``) and fails the build when the column is not as drawn above.
It traces every net of li and met1 to met4 through their contacts and vias and places each
instance of ``dac_ref`` and of a unit cell (``dac_unit`` or a unit of its own size, ``dac_unit_7``
for example) in a slot of the row by its centre. A unit cell's number
is the D port that its own D pin reaches through the drawn wiring, so the check does not read the
instance names. A unit whose D and VBN pins both reach VSS is a dummy. The check then asks for:

* a dummy in the first and last slot and none between;
* each of D1 ... D15 driving exactly one unit;
* the reference with 7 units on one side and 8 on the other, the odd cells running outwards
  from it on one side (1, 3, ..., 15) and the even cells on the other (2, 4, ..., 14), either
  way round;
* one p+ tap ring (tap under psdm) that is closed, with li and met1 over all of it, tied to
  VSS and with every diff, tap, poly and nwell shape of the block inside it.

A cell off the row or off the pitch, a D pin that reaches no port or more than one, a gap in
the ring (reported with its side and corners), a missing or unreadable GDS and an unparsed line
of the script's report each fail with a message. With ``--extracted`` and a netlist extracted
from the same layout, the check also sums the capacitance from D1 ... D15 into VBN (the IREF
net), which must stay under the 5 fF that the margins give all the stepping nets together.

The check prints the first-order error that a linear gradient along the column gives in each
order, as endpoint INL in units of the gradient per pitch, with input k high from code k on.
Cell k at x(k) pitches from the reference gives sum(x(k), k <= c) - c / 15 * sum(x(k), all k)
at code c. In our order the partial sums are 0 at every even code, so the error grows only with
the centroid's offset of 8/15 pitch and peaks at code 14. In index order, with the reference at
one end, it is c (c - 15) / 2.

==== ============ ============
Code This order   Index order
==== ============ ============
1    0.467        -7.000
2    -1.067       -13.000
4    -2.133       -22.000
7    0.267        -28.000
8    -4.267       -28.000
12   -6.400       -18.000
13   0.067        -13.000
14   -7.467       -7.000
==== ============ ============

The worst is 7.47 gradients per pitch at code 14 against 28.00 at code 7, a factor of 3.7. With
a gradient of 0.1% per pitch that is 0.007 LSB against 0.028 LSB. The figures are taken from
what ``make layout`` printed on commit 1036a49, which lists all 16 codes and every slot.

Two planted faults test the check in sign-off. ``dummy_removed`` leaves the east dummy out of
``layout/dac.tcl`` and ``ring_segment_removed`` the east side of the ring. The layout check
catches both. LVS also fails on the first, because the schematic still holds the dummy, while
DRC and LVS both pass on the second, which only the layout check sees.

A unit of its own size
----------------------

The sizing record can give one unit of the array sizes of its own with an instance line, for
example ``instance 8 m1 w 3.75``, which halves the width of unit 8's M1 and keeps its length and
fingers. The planted fault ``unit_w_halved`` adds exactly this line (review case R8). The
netlister then writes a subcircuit ``dac_unit_8`` with the unit cell's ports into ``dac.spice``
beside ``dac_bias``, and XU8 instantiates it. ``layout/dac.tcl`` draws the same cell from the
record as unit 8 sees it and places it in unit 8's slot, centred on the slot and with its M1 in
line with the other units' M1. Every other cell is drawn as before, and the cell ``dac_unit``
itself does not change. An instance line names a unit from 1 to 15 and a device of the unit
cell, and its sizes are held to the same grid and minimum as the record's devices.

With that line the unit cell is 1.3 um lower (19.51 against 20.82 um) and as wide as the
others, and the layout check places it in slot 4 as it does XU8 (test layout-check-own-unit).
DRC and LVS pass on the array with it (``signoff run signoff/dac.toml --only drc,lvs`` on a copy
of the tree with the line added, whose scripts are those of commit cad047f), and LVS fails when
only the schematic keeps the shared size, naming XU8/XM1. Note that Magic's generator draws the 1.875 um fingers of that M1
as 1.88 um, so the extracted device is 3.76 um wide, which LVS accepts within its 1%. The
record's own check of finger widths is on the kit's 5 nm grid and does not see this.

Extraction
----------

Sign-off extracts the array with capacitance only (``parasitics = "c"``). Its resistance
extraction works on this block, but it splits VSS into some 22,000 resistors at the contacts of
every guard ring and tap (473 in each unit cell, 1,800 in the bias and the rest in the ring, the
buses and their via arrays). One operating point of the array then takes about 30 s instead of
3 s, and the settle bench at ff_cold had not finished after 30 minutes, which the 40 mismatch
samples and seven corners of the benches cannot afford in CI. The row
``release2:rc-extraction`` in ``signoff/pending`` keeps this open. In its place
``tests/layout_extracted.test`` extracts the array both ways and checks the parts that wire
resistance bears on:

================================================ ============= ============= ============================
Figure (tt, full scale)                          With R        Without R     Hand calculation
================================================ ============= ============= ============================
Full-scale current                               301.706 uA    301.652 uA
VSS drop from XU1's sources to XU15's            186.7 uV                    216.7 uV
================================================ ============= ============= ============================

The hand figure takes met1 and met3 in parallel at the kit's 0.125 and 0.047 ohm/sq (0.0171
ohm/um for the two 2 um layers), 21.22 uA sinking at each unit's centre and the bias's 23.08 uA
at the east end, and sums each sink's current over the part of the bus that it crosses between
XU1 and XU15. The extraction reads 14% less. We expect that most of the difference is the met4
cover over VBN, which is tied to the VSS rows at both ends and so runs in parallel with the bus,
but no run has separated it. The same calculation for a bus on met1 alone gives 0.79 mV. The
drop moves the far cell's current by about 0.1%.

The D lines couple 1.270 fF into VBN in all. The 15 crossings of a 0.26 um met2 line under the
0.6 um VBN bus give 1.546 fF in a hand calculation from the kit's 86.19 aF/um2 of met3 over
met2 and its fringe of 69.85 aF/um along the met3 edges and 44.43 aF/um along the met2 edges.
The extraction is 18% under it, likely because the VSS rows beside VBN take part of the
fringe, which the calculation leaves out. These are the figures that
``tests/layout_extracted.test`` printed on commit 82ddb7c.

Area
----

Sign-off measures 18,115 um2 for ``dac`` (figure ``dac.area_um2``), against the 30,000 um2 of
the stretch row core_area. That is more than the 5,000 um2 that the plan expected. The unit cells
take 17 x 323 um2 and the bias 1,981 um2, and the rest is the bus rows, the half-empty reference
slot, the space over the column that the taller bias leaves, and the ring's clearance.
