# ======================================================================
# no_buffer.tcl    flow steps that need a buffer cell, left out
# ======================================================================

# The resize step calls repair_design with no variable to skip it, and
# repair_design stops with RSZ-0022 on a library without a buffer. The
# helper is replaced, so the step only reports.
proc repair_design_helper {} {
    puts "repair_design left out by block/no_buffer.tcl"
}

# clock_tree_synthesis stops with RSZ-0110 for want of a clock buffer
# even in a design without clocks. It is left out only while there is
# no clock to build a tree for.
proc clock_tree_synthesis {args} {
    if {[llength [all_clocks]]} {
        error "the block has a clock, and the library has no buffer for its tree"
    }
    puts "clock_tree_synthesis left out by block/no_buffer.tcl, no clock"
}
