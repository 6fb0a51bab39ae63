# ======================================================================
# study.mk    keeper sizing study of c2_1
# ======================================================================

STUDY_SOURCES := benches/study/study.tcl benches/c2_1_provisional.spice

.PHONY: study

# The driver fails on any run that fails and on any figure missing, and
# leaves its tables in build/study/report.txt.
study: $(STUDY_SOURCES)
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" \
	  || { echo "study: PDK_ROOT does not hold sky130A"; exit 1; }
	JOBS=$(JOBS) tclsh benches/study/study.tcl
