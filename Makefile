# nascent-sizer: schematics, layouts and sign-off of the DAC

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_OUT ?= build/layout
LAYOUT_CELLS := dac_unit dac_ref dac

.PHONY: all size netlist redraw cells draw layout signoff test pending clean cosim figures pictures match oxide bench-sizer decoupling draws views lef datasheet va-model respin bgr

all: netlist layout cosim views signoff

# A fresh sizing run must give the committed record, which the netlists and layouts are drawn from.
SIZING := build/sizing/sizing.tcl

size:
	mkdir -p $(dir $(SIZING))
	tclsh bin/nascent-sizer size --out $(SIZING) --work build/sizing/work
	@cmp -s $(SIZING) design/sizing.tcl || { diff design/sizing.tcl $(SIZING); \
		echo "design/sizing.tcl is not what the sizer writes (tclsh bin/nascent-sizer size updates it)"; exit 1; }

netlist: size
	tclsh bin/nascent-sizer netlist --out build/spice
	tclsh bin/nascent-sizer bgr netlist --out build/spice

match:
	tclsh bin/nascent-sizer match --work build/match

# the oxide bench at every corner on the schematic, worst switch pair against the switch_oxide row
oxide: netlist
	tclsh bin/nascent-sizer oxide --work build/oxide

# VBN's kick from a full-scale step at every corner on the schematic, against the margins
decoupling: netlist
	tclsh bin/nascent-sizer decoupling --work build/decoupling

# the 16 codes on 40 fresh mismatch draws at ss_hot, every operating point held to the rails
draws: netlist
	tclsh bin/nascent-sizer draws --corner ss_hot --samples 40 --work build/draws

# one session per corner against a fresh ngspice -b per analysis, on two cores
bench-sizer:
	taskset -c 0,1 tclsh bin/nascent-sizer size-benchmark --jobs 2 --work build/bench-sizer

# The scripts read the committed record and are cheap, so every cell is redrawn each time. The
# planted faults redraw with cells alone, which leaves the sizer out.
draw: netlist cells

# netlists and GDS from the committed record as it stands, for the planted faults that patch it
redraw:
	tclsh bin/nascent-sizer netlist --out build/spice
	$(MAKE) cells

cells:
	mkdir -p $(LAYOUT_OUT)
	for cell in $(LAYOUT_CELLS); do \
		echo "drawing $$cell"; \
		LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/$$cell.tcl < /dev/null > $(LAYOUT_OUT)/$$cell.magic.log 2>&1 \
			|| { tail -n 30 $(LAYOUT_OUT)/$$cell.magic.log; exit 1; }; \
		test -s $(LAYOUT_OUT)/$$cell.gds || { echo "no $(LAYOUT_OUT)/$$cell.gds"; exit 1; }; \
	done

# every build checks the column's order, its dummies and its guard ring
layout: draw
	tclsh bin/nascent-sizer layout-check --gds $(LAYOUT_OUT)/dac.gds

signoff: netlist layout views
	signoff run signoff/dac.toml

# hand-over views: the LEF abstract read back from the built GDS, and the Verilog-A model's OSDI
VIEWS_OUT := build/views
LEF_OUT := build/lef

views: lef $(VIEWS_OUT)/dac.osdi

lef: layout
	mkdir -p $(LEF_OUT)
	LAYOUT_OUT=$(LAYOUT_OUT) SPICE_OUT=build/spice LEF_OUT=$(LEF_OUT) $(MAGIC) layout/lef.tcl < /dev/null \
		> $(LEF_OUT)/lef.magic.log 2>&1 || { tail -n 30 $(LEF_OUT)/lef.magic.log; exit 1; }
	tail -n 1 $(LEF_OUT)/lef.magic.log

# OpenVAF names its output after -o; written beside the target and renamed, so a failed compile
# leaves no library behind
$(VIEWS_OUT)/dac.osdi: views/dac.va
	mkdir -p $(VIEWS_OUT)
	rm -f $@ $@.part
	openvaf views/dac.va -o $@.part > $(VIEWS_OUT)/openvaf.log 2>&1 || { cat $(VIEWS_OUT)/openvaf.log; exit 1; }
	mv $@.part $@

test:
	tclsh tests/all.tcl

# Verilator library of the modulator for the d_cosim model. vlnggen builds into its working folder
# and names the library after the first Verilog file, so mash11.v goes first.
COSIM_OUT := build/cosim
COSIM_RTL := rtl/mash11.v rtl/tidsm_stage.v rtl/la_tidsm_step.v rtl/unrolled_tidsm_step.v

cosim: $(COSIM_OUT)/mash11.so

$(COSIM_OUT)/mash11.so: $(COSIM_RTL)
	rm -rf $(COSIM_OUT)/mash11.so $(COSIM_OUT)/mash11_obj_dir
	mkdir -p $(COSIM_OUT)
	cd $(COSIM_OUT) && ngspice vlnggen -- --top-module mash11 $(abspath $(COSIM_RTL)) < /dev/null > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; rm -f mash11.so; exit 1; }
	test -s $@ || { tail -n 30 $(COSIM_OUT)/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# the tt spectrum in doc/: the sndr bench on the schematic at tt, its levels kept beside the picture
FIGURES := doc/figures
SNDR_TT := build/signoff/dac.sim.sndr/spec/sndr/tt

figures: netlist
	signoff sim signoff/dac.toml sndr --schematic --corner tt --samples 0
	mkdir -p $(FIGURES)
	cp $(SNDR_TT)/levels.txt $(FIGURES)/sndr_tt_levels.txt
	tclsh bin/nascent-sizer loop sndr --levels $(FIGURES)/sndr_tt_levels.txt --plot $(FIGURES)/sndr_tt.png \
		--title "Output spectrum at tt, dac schematic, from make figures (nascent-sizer loop sndr on the sndr bench's levels)"

# pictures of the drawn column and unit cell in doc/, from the GDS that make layout writes
PYTHON_EXE ?= python3

pictures: layout
	mkdir -p $(FIGURES)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_OUT)/dac.gds $(FIGURES)/dac_column.png --width 3200
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_OUT)/dac_unit.gds $(FIGURES)/dac_unit.png --width 900

# the bandgap: the PNPs' characterisation and the core's weights, each equal to its committed file
bgr:
	mkdir -p build/bgr
	tclsh bin/nascent-sizer bgr characterise --work build/bgr/characterise --out build/bgr/characterisation.rst
	@cmp -s build/bgr/characterisation.rst design/bgr/characterisation.rst || { diff design/bgr/characterisation.rst build/bgr/characterisation.rst; \
		echo "design/bgr/characterisation.rst is not what bgr characterise writes"; exit 1; }
	tclsh bin/nascent-sizer bgr size --out build/bgr/sizing.tcl
	@cmp -s build/bgr/sizing.tcl design/bgr/sizing.tcl || { diff design/bgr/sizing.tcl build/bgr/sizing.tcl; \
		echo "design/bgr/sizing.tcl is not what bgr size writes"; exit 1; }

# A respin: the limits file and the operating conditions in SPEC (dac.limits.toml and
# conditions.tcl) sized, netlisted, drawn, checked and signed off in build/respin
SPEC ?= tests/cases/respin
RESPIN := build/respin

respin:
	@test -f $(SPEC)/dac.limits.toml -a -f $(SPEC)/conditions.tcl \
		|| { echo "a respin needs $(SPEC)/dac.limits.toml and $(SPEC)/conditions.tcl"; exit 1; }
	mkdir -p $(RESPIN)
	tclsh bin/nascent-sizer size --limits $(SPEC)/dac.limits.toml --conditions $(SPEC)/conditions.tcl \
		--out $(RESPIN)/sizing.tcl --work $(RESPIN)/sizing
	tclsh bin/nascent-sizer netlist --record $(RESPIN)/sizing.tcl --out $(RESPIN)/spice
	LAYOUT_RECORD=$(RESPIN)/sizing.tcl $(MAKE) cells LAYOUT_OUT=$(RESPIN)/layout
	tclsh bin/nascent-sizer layout-check --gds $(RESPIN)/layout/dac.gds
	mkdir -p $(RESPIN)/lef
	LAYOUT_OUT=$(RESPIN)/layout SPICE_OUT=$(RESPIN)/spice LEF_OUT=$(RESPIN)/lef $(MAGIC) layout/lef.tcl < /dev/null \
		> $(RESPIN)/lef/lef.magic.log 2>&1 || { tail -n 30 $(RESPIN)/lef/lef.magic.log; exit 1; }
	tclsh bin/nascent-sizer respin-config --spec $(SPEC) --build $(RESPIN) --out $(RESPIN)/dac-respin.toml
	signoff run $(RESPIN)/dac-respin.toml

# the Verilog-A model's card from the extracted dac at tt
va-model: netlist layout
	signoff extract signoff/dac.toml dac
	tclsh bin/nascent-sizer va-model --corner tt --netlist build/extracted/dac.spice --spice build/spice \
		--out views/dac_va.spice --work build/va-model

# doc/datasheet.rst from a whole sign-off run, with its spectrum and DNL and INL pictures in doc/
datasheet: signoff pictures
	tclsh bin/nascent-sizer datasheet

pending:
	@cat signoff/pending

clean:
	rm -rf build
