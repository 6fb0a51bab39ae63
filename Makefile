# ======================================================================
# Makefile    build, test and sign off the throughfifo library
# ======================================================================

SHELL    := /bin/bash
BUILD    := build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl))))

GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
LAYOUT   := layout/draw.tcl tech/template.tcl

.PHONY: all cells layouts lef test signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

include cells/netlist.mk

cells: netlists layouts

layouts: $(GDS)

# ----------------------------------------------------------------------
# layout, GDS and LEF from each cell's Magic script
# ----------------------------------------------------------------------
$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT)
	@mkdir -p $(BUILD)/run/$* $(BUILD)/mag $(BUILD)/gds $(BUILD)/lef
	@cd $(BUILD)/run/$* && BUILD=$(CURDIR)/$(BUILD) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/cells/$*/$*.tcl \
	  > $(CURDIR)/$(BUILD)/run/$*/magic.log 2>&1 < /dev/null \
	  || { cat $(BUILD)/run/$*/magic.log; echo "$*: magic failed"; exit 1; }
	@! grep -E '^Error|Error parsing' $(BUILD)/run/$*/magic.log \
	  || { echo "$*: layout script failed"; exit 1; }
	@test -s $@ -a -s $(BUILD)/lef/$*.lef \
	  || { echo "$*: no GDS or LEF written"; exit 1; }
	@echo "layout $@"

# committed LEF, compared with the rebuilt one by signoff
lef: layouts
	@mkdir -p lef
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done

# ----------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------
test:
	tclsh tests/all.tcl

signoff: cells
	signoff run signoff/cells.toml

clean:
	rm -rf $(BUILD)
