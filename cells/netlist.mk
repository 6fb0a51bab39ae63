# ======================================================================
# netlist.mk    xschem netlists of the cell schematics
# ======================================================================

NETLIST_DIR  := build/netlist
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The kit's xschemrc opens a TCP listener for bespice, so it is switched
# off to keep parallel runs apart. Without -r xschem closes its output
# when that is redirected, and its messages never reach the log.
XSCHEM_TCL   := set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}
XSCHEM_FLAGS := -n -s -q -x -r --rcfile $(XSCHEMRC)

# A schematic is netlisted before its layout is drawn.
SCHEMATICS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.sch))))
NETLISTS   := $(SCHEMATICS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# ----------------------------------------------------------------------
# netlist rule
# ----------------------------------------------------------------------
# xschem takes the .subckt port order from the symbol beside the
# schematic, and exits 0 on a missing symbol, so the output is held to
# the symbol's pins and searched for xschem's own complaints. cells/ is
# on the symbol path, so a higher schematic places inv_1/inv_1.sym.
#
# Each run has its own HOME, font cache and temporary folder. xschem
# names its temporary folders from a seed of the current second, and
# fontconfig builds its cache under HOME, so runs that start together
# in one shared HOME and /tmp collide.
$(NETLIST_DIR)/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@test -f $(XSCHEMRC) || { echo "$*: no xschemrc at $(XSCHEMRC)"; exit 1; }
	@rm -rf $@ $(NETLIST_DIR)/$*.tmp.spice $(NETLIST_DIR)/run/$*
	@mkdir -p $(NETLIST_DIR)/run/$*/home/.xschem $(NETLIST_DIR)/run/$*/cache $(NETLIST_DIR)/run/$*/tmp
	@run=$(CURDIR)/$(NETLIST_DIR)/run/$*; \
	  HOME=$$run/home XDG_CACHE_HOME=$$run/cache TMPDIR=$$run/tmp \
	  XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	  xschem $(XSCHEM_FLAGS) --tcl "set XSCHEM_TMP_DIR $$run/tmp; $(XSCHEM_TCL)" \
	    -o $(CURDIR)/$(NETLIST_DIR) -N $*.tmp.spice cells/$*/$*.sch \
	    > $$run/xschem.log 2>&1 \
	  || { cat $$run/xschem.log; echo "$*: xschem failed"; exit 1; }
	@test -s $(NETLIST_DIR)/$*.tmp.spice \
	  || { cat $(NETLIST_DIR)/run/$*/xschem.log; echo "$*: no netlist written"; exit 1; }
	@! grep -i -E 'not found|unable to open|error' $(NETLIST_DIR)/run/$*/xschem.log \
	  || { echo "$*: xschem reported a problem"; exit 1; }
	@! grep -E 'IS MISSING' $(NETLIST_DIR)/$*.tmp.spice \
	  || { echo "$*: instance with no symbol"; exit 1; }
	@! grep -i -E '^[[:space:]]*\.(include|lib)[[:space:]]' $(NETLIST_DIR)/$*.tmp.spice \
	  || { echo "$*: netlist includes models"; exit 1; }
	@pins="$$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' cells/$*/$*.sym | tr '\n' ' ')"; \
	  subckt="$$(grep -i -m1 '^\.subckt ' $(NETLIST_DIR)/$*.tmp.spice)"; \
	  test "$$subckt" = ".subckt $* $${pins% }" \
	  || { echo "$*: '$$subckt' is not '.subckt $* $${pins% }'"; exit 1; }
	@test "$$(grep -c -i '^\.ends' $(NETLIST_DIR)/$*.tmp.spice)" = 1 \
	  || { echo "$*: no single .ends"; exit 1; }
	@mv $(NETLIST_DIR)/$*.tmp.spice $@
	@echo "netlist $@"
