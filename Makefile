# nascent-sizer: schematics, layouts and sign-off of the DAC

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_OUT ?= build/layout
LAYOUT_CELLS := dac_unit dac_ref

.PHONY: all netlist layout signoff test pending clean

all: netlist layout signoff

netlist:
	tclsh bin/nascent-sizer netlist --out build/spice

# the scripts are cheap, so every cell is redrawn each time
layout: netlist
	mkdir -p $(LAYOUT_OUT)
	for cell in $(LAYOUT_CELLS); do \
		echo "drawing $$cell"; \
		LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/$$cell.tcl < /dev/null > $(LAYOUT_OUT)/$$cell.magic.log 2>&1 \
			|| { tail -n 30 $(LAYOUT_OUT)/$$cell.magic.log; exit 1; }; \
		test -s $(LAYOUT_OUT)/$$cell.gds || { echo "no $(LAYOUT_OUT)/$$cell.gds"; exit 1; }; \
	done

signoff: netlist layout
	signoff run signoff/dac.toml

test:
	tclsh tests/all.tcl

pending:
	@cat signoff/pending

clean:
	rm -rf build
