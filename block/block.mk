# ======================================================================
# block.mk    OpenROAD block on the library's own platform
# ======================================================================

BLOCK_PLATFORM := $(BUILD)/platform
BLOCK_WORK     := $(CURDIR)/$(BUILD)/block
BLOCK_LIBERTY  ?= $(BUILD)/lib/throughfifo__tt_025C_1v80.lib

# The flow's own folders are all under build/block, with the final
# database and GDS at its top. The flow runs its steps one at a time,
# because its Makefile misses targets under -j (2_1_floorplan.sdc), and
# its tools take their threads from NUM_CORES instead.
BLOCK_FLOW := $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$(CURDIR)/block/config.mk \
    PLATFORM_DIR=$(CURDIR)/$(BLOCK_PLATFORM) \
    WORK_HOME=$(BLOCK_WORK) \
    RESULTS_DIR=$(BLOCK_WORK) \
    LOG_DIR=$(BLOCK_WORK)/logs \
    REPORTS_DIR=$(BLOCK_WORK)/reports \
    OBJECTS_DIR=$(BLOCK_WORK)/objects

.PHONY: block

block: $(BUILD)/block/block.done

# The flow reruns every step once its platform is written again, so the
# block is remade only when one of its inputs changes.
$(BUILD)/block/block.done: $(GDS) $(LIBS) $(wildcard lef/*.lef) $(wildcard block/*) tech/template.tcl
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	@rm -f $@
	tclsh block/platform.tcl -output $(BLOCK_PLATFORM) -liberty $(BLOCK_LIBERTY)
	@mkdir -p $(BLOCK_WORK)
	cd $(BLOCK_WORK) && $(BLOCK_FLOW) finish
	@test -s $(BLOCK_WORK)/6_final.odb -a -s $(BLOCK_WORK)/6_final.gds \
	  || { echo "block: no 6_final.odb or 6_final.gds in $(BLOCK_WORK)"; exit 1; }
	BLOCK_ODB=$(BLOCK_WORK)/6_final.odb BLOCK_VERILOG=$(CURDIR)/block/muller_pipeline.v \
	  openroad -no_init -no_splash -exit block/compare_netlist.tcl
	@touch $@
	@echo "block $(BLOCK_WORK)/6_final.odb $(BLOCK_WORK)/6_final.gds"
