# ======================================================================
# Makefile    build, test and sign off the throughfifo library
# ======================================================================

SHELL    := /bin/bash
BUILD    := build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl))))

GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
LAYOUT   := layout/draw.tcl tech/template.tcl
CORNERS  := tt_025C_1v80 ss_125C_1v60 ff_n40C_1v95
LIBS     := $(CORNERS:%=$(BUILD)/lib/throughfifo__%.lib)
CHAR     := char/char.tcl char/cells.tcl char/grid.tcl char/run.tcl

# Parallel simulations follow make's -j, or every core without one.
JOBS     ?= $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(shell nproc))
export JOBS

.PHONY: all cells layouts lef extract char libs models views reference test signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

include cells/netlist.mk
include block/block.mk
include benches/study/study.mk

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
# extraction, characterisation, Liberty and timed Verilog
# ----------------------------------------------------------------------
extract: $(BUILD)/extracted/cells.done

$(BUILD)/extracted/cells.done: $(GDS) $(NETLISTS) $(wildcard lef/*.lef)
	signoff extract signoff/cells.toml $(CELLS)
	@touch $@

char: $(BUILD)/char/cells.done

$(BUILD)/char/cells.done: $(BUILD)/extracted/cells.done $(CHAR)
	tclsh char/run.tcl $(CORNERS)
	@touch $@

libs: $(LIBS)

$(BUILD)/lib/throughfifo__%.lib: $(BUILD)/char/cells.done char/liberty.tcl $(wildcard lef/*.lef)
	tclsh char/liberty.tcl $*

models: $(BUILD)/verilog/cells.done

$(BUILD)/verilog/cells.done: $(BUILD)/lib/throughfifo__tt_025C_1v80.lib $(wildcard cells/*/*.v) char/verilog.tcl char/libread.tcl
	tclsh char/verilog.tcl
	@touch $@

# ----------------------------------------------------------------------
# kit cells against the kit's own tables
# ----------------------------------------------------------------------
KIT_LEF   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
REFERENCE := $(BUILD)/reference/lib/throughfifo_reference__tt_025C_1v80.lib

reference: $(REFERENCE)

$(BUILD)/reference/char/cells.done: $(CHAR) signoff/reference.toml
	tclsh char/run.tcl -kit tt_025C_1v80
	@touch $@

$(REFERENCE): $(BUILD)/reference/char/cells.done char/liberty.tcl
	tclsh char/liberty.tcl tt_025C_1v80 -kit -lef $(KIT_LEF) -output $@

# committed views, compared with the rebuilt ones by signoff
views: lef libs models
	@mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(BUILD)/verilog/*.v verilog/

# ----------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------
# The tests read the schematic netlists, the extracted netlists of the
# library's and the kit's cells, and the routed block.
test: netlists extract block reference
	tclsh tests/all.tcl

signoff: cells libs models block reference
	signoff run signoff/reference.toml
	signoff run signoff/cells.toml

clean:
	rm -rf $(BUILD)
