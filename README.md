# nascent-sizer

nascent-sizer sizes the output stage of a current-steering DAC and its bias in SKY130 at every
corner of the specification, draws the cells in Magic and carries them through sign-off. The
first design is a 15-cell thermometer DAC (20 uA units, 1 kohm loads, 3.3 V analog and 1.8 V
logic) behind a two-channel look-ahead MASH 1-1 modulator.

## Set-up

Two commands, from the repository's root:

    make        # builds every netlist and layout from source and runs sign-off on the DAC
    make test   # runs the tests; the last line reads "N passed, N failed"

`make size` sizes the current source, the switches, the cascode and the bias at every corner
and stops unless the fresh record equals the committed `design/sizing.tcl`
(`tclsh bin/nascent-sizer size` rewrites it). `make oxide` runs the oxide bench at every
corner and prints the worst switch pair of each (`tclsh bin/nascent-sizer oxide --netlist F`
runs it on another netlist). `make decoupling` prints the kick of a full-scale step on VBN at
every corner against the design's margins. `make netlist`,
`make layout` and `make cosim` (the modulator's Verilator library for ngspice's d_cosim) build
the parts alone into `build/`, and `make netlist` sizes first. `make layout` ends with the
layout check (`tclsh bin/nascent-sizer layout-check`), which traces each unit cell's D input through
the drawn wiring, prints the column, the guard ring and the gradient error of the cell order, and
fails the build on a column out of order, a missing dummy or an open ring. `make draw` draws
without it, `make cells` redraws the GDS from the committed record without sizing first, and
`make redraw` writes the netlists and the GDS from the record as it stands, which is how the
planted faults that patch the record rebuild. `make match` runs the matching
fit of nfet_g5v0d10v5 alone, and `make bench-sizer` times the sizing with one ngspice session
per corner against a fresh ngspice for every analysis, on two cores. `make figures` redraws the spectrum picture in
`doc/figures/` from the sndr bench at tt, and `make pictures` the pictures of the drawn column
and unit cell (KLayout's Python module, through `$PYTHON_EXE`). `make pending` prints the open items of sign-off.

`make test` runs the test files two at a time as separate processes, the longest first, and
prints each file's output whole when it ends, with its wall time, then a table of the times and
the total. `tclsh tests/all.tcl -file "sizer.test rout.test"` runs some of the files, and
`-jobs N` sets how many run at once. Runs that several files read are made once for the suite into
`build/tests/shared/` before the files that need them: the extraction of the DAC with and without
wire resistance (`tests/extracted.tcl`), and on the committed schematic the oxide command at every
corner and the settle and rout benches at tt (`tests/schematic.tcl`). The times are printed for
reading, and no test judges them.

The record can give one unit of the array sizes of its own, for example `instance 8 m1 w 3.75`
after the `device` lines. The netlister then writes a subcircuit `dac_unit_8` for that unit and
the array script draws it in unit 8's slot, so the schematic and the layout change alike
(`LAYOUT_RECORD=FILE` has the layout scripts draw from another record than `design/sizing.tcl`).

The sign-off benches are ngspice decks in `benches/`. Besides full scale, mismatch, settling,
output resistance, the switches' oxide and the sndr levels, `benches/static.sp` steps the 16 codes
into the loads and prints the DNL and INL with the endpoint LSB (and the 16 levels), and
`benches/supply.sp` prints the 3.3 V supply current at the code that draws the most, with the
loads' and the bias's shares.

Every operating point that the sizer, the commands and the benches read is held to the supply
rails, because the kit's res_xhigh_po model lets ngspice converge on states at about 300 V.
`tclsh bin/nascent-sizer rails FILE` checks one ngspice raw file, and `make draws` steps the 16
codes on 40 fresh mismatch draws at ss_hot and counts those outside the rails
(`tclsh bin/nascent-sizer draws --help` for other corners and netlists).

## A respin

The operating conditions of the specification (the unit current, the load resistance and
capacitance per side and the sample rate) are in `design/conditions.tcl`. The sizer copies them
into the sizing record, the netlister writes them as `.param iunit rload cload tsample` into
`build/spice/conditions.spice`, which every bench and sign-off include, and the layout draws
the VSS and output buses for the full-scale current. No other file spells them out, and
`tests/conditions.test` fails when one of them turns up as a literal in `lib/` (but the
bandgap's own `lib/bgr/`, whose conditions come from its limits file), `benches/` or `layout/`.

A respin for another chip takes two files in one folder: `dac.limits.toml`, a limits file with
the seven corners and the rows of `signoff/dac.limits.toml` at their new values, and
`conditions.tcl` with the new conditions. Then

    make respin SPEC=path/to/folder

sizes the design for them, writes the record, the netlists, the layouts and the LEF into
`build/respin/`, runs the layout check and signs it off with `build/respin/dac-respin.toml`,
which `nascent-sizer respin-config` writes from `signoff/dac.toml` (the DAC's benches on the
respin's limits, without the planted faults). `tests/cases/respin/` holds an example, 15 uA
units into 1.2 kohm and 150 fF per side at 200 MS/s. Its sign-off passes the lock check, which
notes that its limits are its own, and every check but the sndr_transient row, which has no
bench yet. That row stands in `signoff/pending` for the DAC only, so the respin's verdict reads
SIGNOFF FAIL until the system bench exists.

## Tools

The project needs these tools on PATH: tclsh with tcllib, python3 (3.11 or newer), ngspice,
Magic, Netgen, KLayout, Yosys, Verilator with g++, Icarus Verilog, gnuplot (for the spectrum
pictures), xschem and OpenVAF (for the hand-over views) and `signoff`, with the sky130A PDK
under `$PDK_ROOT`.

`signoff` is the project's sign-off command. `signoff run signoff/dac.toml` runs DRC, LVS,
extraction and every bench of the specification, and its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is still on
`signoff/pending`, the list of rows not met yet and parts not built yet.

## Layout of the repository

| Folder | Holds |
|---|---|
| `bin/` | the `nascent-sizer` command (`--help` lists its commands) |
| `lib/` | the Tcl package's shared part: ngspice sessions, the kit's sections, the rails guard, the limits and log readers, the sizing record and the operating conditions, the matching fit, the netlister's core, the modulator model and proofs and the behavioural loop |
| `lib/dac/` | the DAC's own part: margins, sizer, netlist cells, hand calculations, benches' helpers and checks (oxide, decoupling, layout check, linearity, sndr bench), the hand-over views' code and the datasheet |
| `lib/bgr/` | the bandgap's own part: the PNPs' characterisation, the resistor's stretch over temperature, the core's sizer and their commands (`nascent-sizer bgr`) |
| `rtl/` | Verilog of the look-ahead MASH 1-1 modulator and its loop-unrolled reference |
| `design/` | the operating conditions (`conditions.tcl`), the sizer's margins (`margins.tcl`), the devices it does not size and the starting sizes of those it does (`devices.tcl`), and the generated sizing record that schematics and layouts are drawn from; `design/bgr/` the bandgap's margins, characterisation and record |
| `layout/` | Magic Tcl scripts for each cell and for the array (`dac.tcl`), `lef.tcl`, which writes the LEF abstract from the built GDS, `check.py`, the layout check's reading of the GDS, and `picture.py`, which draws a GDS to a PNG |
| `benches/` | ngspice decks for sign-off |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `views/` | the hand-over views: the xschem symbol and its testbench, the LEF abstract, the Verilog-A model and its generated parameters |
| `doc/` | the generated datasheet, sizing notes, the layout, the modulator, the behavioural loop and the design review table |
| `tests/` | tcltest suites, our own `cases/`, `fixtures/` taken from elsewhere, planted `faults/` |

## Hand-over views

A chip that reuses the DAC takes it as the views in `views/` and reads `doc/datasheet.rst`
first. `make views` builds the LEF abstract (`build/lef/dac.lef`, read back from the built GDS
by `layout/lef.tcl`) and the model's OSDI library (`build/views/dac.osdi`). Sign-off's lef check
runs on the abstract, and CI fails when the committed `views/dac.lef` is no longer the one just
built.

In xschem, add the project's `views` folder to `XSCHEM_LIBRARY_PATH` (for example
`append XSCHEM_LIBRARY_PATH :/path/to/nascent-sizer/views` in your xschemrc) and place
`dac.sym`. It netlists as one line, `X1 D1 ... D15 OUTP OUTN IREF AVDD VDDL VSS dac`, and never
descends, so the deck includes the cells that `nascent-sizer netlist` writes
(`build/spice/dac_unit.spice`, `dac_ref.spice` and `dac.spice`, with `nodeset.spice` to help the
operating point) or the extracted `dac.spice`, and the PDK's models of the corner.
`views/dac_tb.sch` is the full-scale testbench that `tests/xschem_symbol.test` netlists and runs.
Its code block uses `$ROOT` for the rails guard, as the benches do, so set it in ngspice before
running the testbench from the GUI.

`views/dac.va` is a behavioural model of the DAC for system simulations. `make views` compiles
it with OpenVAF into `build/views/dac.osdi` (or `openvaf views/dac.va -o dac.osdi`). Load it with
`pre_osdi build/views/dac.osdi` at the top of the deck's `.control` section and include
`views/dac_va.spice` instead of the extracted netlist. That file's `dac` subcircuit has the DAC's
ports, so the benches run on it unchanged. Its card holds the figures that `make va-model`
measures on the extracted DAC at tt: the unit and full-scale currents, the output resistance and
capacitance, IREF's voltage, the bias's current from AVDD and one settling time constant. The
model steps its currents through a single pole, so it settles about 9% slower than the
extracted DAC (`tests/verilog_a.test` prints both), and it has no mismatch.

The LEF abstract is a block (CLASS BLOCK) with every port as a pin on the metal that carries it
(the D inputs on met2, OUTP, OUTN, IREF and VDDL on met3, AVDD on met2 and VSS on met1) and every
other shape under an obstruction, so a router reaches the pins and nothing else. Place the GDS
of the same commit under it.

`make datasheet` runs sign-off whole and writes `doc/datasheet.rst` from its table, its values
and the sizing record (`tclsh bin/nascent-sizer datasheet` on an earlier run). The datasheet
names the commit and command of the run behind its figures, and prints every pending row as
unmet with its reason.

## The bandgap

The bandgap that will supply the DAC's IREF is under way, with its own limits file
(`signoff/bgr.limits.toml`), design folder (`design/bgr/`) and commands under
`nascent-sizer bgr`. `bgr characterise` runs the PNPs at every process and temperature into
`design/bgr/characterisation.rst`, `bgr size` chooses the core's PTAT weight, R1 and R2 and
writes the record `design/bgr/sizing.tcl` with the iref row's budget at every corner, and
`bgr stretch` rewrites a netlist's res_xhigh_po bodies for a temperature, because ngspice
drops their temperature coefficients. `bgr netlist` (part of `make netlist`) writes the core's
schematic `build/spice/bgr.spice` from the record and `design/bgr/devices.tcl`, and
`bgr iref-bench` is the iref bench of `signoff run signoff/bgr.toml`. CI does not run that
configuration yet, because mismatch draws of the core without a working point make the bench's
transient crawl (the configuration's note gives the figures). `make bgr` checks that the characterisation and the record are what the commands
write. `doc/bgr.rst` explains the figures. Its rows, benches, cells and faults that are not built
yet are listed in `signoff/pending`.
