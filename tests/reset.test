# ======================================================================
# reset.test    c2rn_1 reset bench, its failing cases and second decks
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root        [file dirname [file dirname [file normalize [info script]]]]
set cases       [file join $root tests cases reset]
set provisional [file join $root tests cases c2rn_1_provisional.spice]
set bench_run   [file join $root benches run.sh]
set reset_deck  [file join $root benches reset_c2rn_1.sp]
set temporary   [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch     [file join $temporary throughfifo-reset-[pid]-[clock clicks]]
file mkdir $scratch
set ::env(BENCH_RUNS) [file join $scratch runs]

source [file join $root tests benchrun.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The provisional netlist with device lines replaced. The lines must be
# found exactly as often as expected, so that a renamed device fails here.
proc variant {name pattern replacement {expected 1}} {
    set text [read_text $::provisional]
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != $expected} {
        error "'$pattern' matches $count lines of the provisional netlist, not $expected"
    }
    return [write_text [file join $::scratch $name.spice] $text]
}

proc mpr_width {name width} {
    return [variant $name {^(XMPR X RN VPWR VPWR sky130_fd_pr__pfet_01v8 L=0\.15) W=0\.92 } "\\1 W=$width "]
}

# A deck as signoff would run it, at sf_n40C_1v60 unless told: the
# title line, then models, temperature, supply and cells, then the rest
# of the deck.
proc wrap {name deck netlist {process sf} {temperature -40} {supply 1.6}} {
    set lines [split [read_text $deck] \n]
    set text  "[lindex $lines 0]\n"
    append text ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process\n"
    append text ".temp $temperature\n"
    append text ".param vdd = $supply\n"
    append text ".include $netlist\n"
    append text [join [lrange $lines 1 end] \n]
    return [write_text [file join $::scratch $name.sp] $text]
}

# Returns ok, or both values and their difference.
proc near {value reference fraction} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $fraction} {
        return ok
    }
    return [format "%g against %g, %.3f%% apart" $value $reference [expr {100 * $difference}]]
}

# The pair AB of one start at a time, from its two PWL sources.
proc level {points time} {
    set level [lindex $points 1]
    foreach {at value} $points {
        if {$at <= $time} {
            set level $value
        }
    }
    return [expr {$level eq "0" ? 0 : 1}]
}

proc sources {text} {
    set text [regsub -all {\n\+} $text " "]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^v([ab])_(\S+)\s+\S+\s+0\s+pwl\((.*)\)\s*$} $line -> pin start body]} {
            set points {}
            foreach {at value} [regexp -all -inline {\S+} $body] {
                lappend points [expr {[string map {n e-9} $at]}] $value
            }
            dict set found $start $pin $points
        }
    }
    return $found
}

proc pair {sources start time} {
    return [level [dict get $sources $start a] $time][level [dict get $sources $start b] $time]
}

# ----------------------------------------------------------------------
# ngspice runs, started two at a time and read when needed
# ----------------------------------------------------------------------
set mpr_0p42    [mpr_width mpr_0p42 0.42]
set mpr_0p485   [mpr_width mpr_0p485 0.485]
set mpr_0p487   [mpr_width mpr_0p487 0.487]
set stuck_reset [variant stuck_reset {^(XMNR nr|XMPR X) RN } "\\1 VGND " 2]

set run_0p92    [start [wrap reset_mpr_0p92 $reset_deck $provisional]]
set run_0p42    [start [wrap reset_mpr_0p42 $reset_deck $mpr_0p42]]
set run_0p92    [finish $run_0p92]
set run_0p42    [finish $run_0p42]

set run_typical [start [wrap reset_typical $reset_deck $provisional tt 25 1.8]]
set run_stuck   [start [wrap reset_stuck $reset_deck $stuck_reset]]
set run_typical [finish $run_typical]
set run_stuck   [finish $run_stuck]

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
set walk_sources [sources [read_text $reset_deck]]

test reset-1.1 {every start holds its named pair when RN falls} -body {
    lmap start {high_11 high_10 high_01 low_00 low_10 low_01} {
        expr {[pair $walk_sources $start 3e-9] eq [lindex [split $start _] 1]}
    }
} -result {1 1 1 1 1 1}

test reset-1.2 {Y-high starts begin with both inputs high, Y-low starts with both low} -body {
    lmap start {high_11 high_10 high_01 low_00 low_10 low_01} {
        pair $walk_sources $start 0
    }
} -result {11 11 11 00 00 00}

# The pair is read between steps, 0.5 ns after each ramp starts.
test reset-1.3 {each walk takes the twelve changes between pairs once and returns} -body {
    lmap start {high_11 high_10 high_01 low_00 low_10 low_01} {
        set changes {}
        set before [pair $walk_sources $start 8e-9]
        for {set step 0} {$step < 12} {incr step} {
            set after [pair $walk_sources $start [expr {8.55e-9 + $step * 1e-9}]]
            lappend changes $before>$after
            set before $after
        }
        list [llength [lsort -unique $changes]] \
            [expr {[llength [lsearch -all -regexp $changes {^(..)>\1$}]] == 0}] \
            [expr {$before eq [pair $walk_sources $start 8e-9]}]
    }
} -result {{12 1 1} {12 1 1} {12 1 1} {12 1 1} {12 1 1} {12 1 1}}

test reset-1.4 {every cell takes RN and one of the two loads} -body {
    set text [read_text $reset_deck]
    list [llength [regexp -all -inline -line {^XDUT_\S+\s+a_\S+\s+b_\S+\s+rn\s+y_\S+\s+vpwr 0 c2rn_1$} $text]] \
        [llength [regexp -all -inline -line {^cy_\S+_light\s+\S+\s+0\s+2\.5f$} $text]] \
        [llength [regexp -all -inline -line {^cy_\S+_heavy\s+\S+\s+0\s+238\.1f$} $text]]
} -result {12 6 6}

# ----------------------------------------------------------------------
# provisional netlist and a reset that never wins
# ----------------------------------------------------------------------
test reset-2.1 {the provisional netlist meets the row at sf_n40C_1v60} -body {
    expr {[figure $run_0p92 reset_pct] <= 10}
} -result 1

test reset-2.2 {the reset PMOS at 0.42 um leaves Y high and fails the row} -body {
    list [expr {[figure $run_0p42 reset_pct] > 10}] \
        [expr {[figure $run_0p42 high_11_light_read_pct] > 90}] \
        [figure $run_0p42 reset_time_ps]
} -result {1 1 5000}

# The start with both inputs high is the slowest at sf_n40C_1v60, and
# the start with A low at tt_025C_1v80.

test reset-2.3 {reset_time_ps is the slowest start, with either of two starts slowest} -body {
    set found {}
    foreach run [list $run_0p92 $run_typical] {
        set parts {}
        dict for {name value} [figures $run] {
            if {[regexp {^high_\d\d_(light|heavy)_reset_ps$} $name]} {
                lappend parts $value
            }
        }
        lappend found [llength $parts] [expr {[figure $run reset_time_ps] == [tcl::mathfunc::max {*}$parts]}] \
            [expr {[figure $run high_11_heavy_reset_ps] > [figure $run high_01_heavy_reset_ps]}]
    }
    set found
} -result {6 1 1 6 1 0}

# ----------------------------------------------------------------------
# reset devices near the limit
# ----------------------------------------------------------------------
# At sf_n40C_1v60 the reset PMOS at 0.485 um leaves the heavy Y at
# 12.5% of VDD after 5 ns, and at 0.487 um at 8.7%.
set run_0p485 [start [wrap reset_mpr_0p485 $reset_deck $mpr_0p485]]
set run_0p487 [start [wrap reset_mpr_0p487 $reset_deck $mpr_0p487]]
set run_0p485 [finish $run_0p485]
set run_0p487 [finish $run_0p487]

test reset-3.1 {the reset PMOS at 0.485 um fails the row} -body {
    set value [figure $run_0p485 reset_pct]
    list [expr {$value > 10}] [expr {$value < 20}]
} -result {1 1}

test reset-3.2 {the reset PMOS at 0.487 um meets the row} -body {
    set value [figure $run_0p487 reset_pct]
    list [expr {$value <= 10}] [expr {$value > 5}]
} -result {1 1}

test reset-3.3 {the greatest part near the limit is the heavy load's reading} -body {
    expr {[figure $run_0p485 reset_pct] == [figure $run_0p485 high_11_heavy_read_pct]}
} -result 1

# The greatest part is a light-load glitch of the moves with the reset
# PMOS at 0.92 um, and the heavy load's reading at 0.485 um.
test reset-3.4 {reset_pct is the greatest of its parts, with either of two parts greatest} -body {
    set found {}
    foreach run [list $run_0p92 $run_0p485] {
        set parts {}
        dict for {name value} [figures $run] {
            if {[regexp {^(high|low)_\d\d_(light|heavy)_(read|moving)_pct$} $name]} {
                lappend parts $value
            }
        }
        lappend found [llength $parts] [expr {[figure $run reset_pct] == [tcl::mathfunc::max {*}$parts]}] \
            [expr {[figure $run high_11_light_moving_pct] > [figure $run high_11_heavy_read_pct]}]
    }
    set found
} -result {24 1 1 24 1 0}

# ----------------------------------------------------------------------
# second decks
# ----------------------------------------------------------------------
# The operating point with RN low and both inputs high is where the
# bench's start high_11 settles. With the reset PMOS at 0.42 um it holds
# Y at 99.87% of VDD, which the light load reaches well before the
# reading (99.8687% against 99.8693%). The allowance is 0.5%, so that a
# factor of 2, or X read in place of Y (32% of VDD), fails.
set settled_0p42  [start [wrap settled_mpr_0p42 [file join $cases settled.sp] $mpr_0p42]]
set settled_0p92  [start [wrap settled_0p92 [file join $cases settled.sp] $provisional]]
set settled_0p42  [finish $settled_0p42]
set settled_0p92  [finish $settled_0p92]

test reset-4.1 {Y read by the bench agrees with the settled operating point} -body {
    near [figure $run_0p42 high_11_light_read_pct] [figure $settled_0p42 settled_pct] 0.005
} -result ok

# With the reset PMOS at 0.92 um Y settles 3 nV from VGND, and the
# bench's reading lies above that level and under the limit.
test reset-4.2 {with the reset PMOS at 0.92 um the reading lies between the settled level and the limit} -body {
    set settled [figure $settled_0p92 settled_pct]
    set read    [figure $run_0p92 high_11_light_read_pct]
    list [expr {$settled < 1e-3}] [expr {$read >= $settled}] [expr {$read <= 10}]
} -result {1 1 1}

# The second deck times RN at VDD/2 to Y at 10% of VDD with trigger and
# target measures from a reset at 1 ns. The runs agree to 0.01%. The
# allowance is 1%, so that a factor of 2 fails, and so does Y taken at
# 90% of VDD (203 ps light and 453 ps heavy, against 279 ps and 2294 ps).
set timed [bench [wrap reset_time [file join $cases reset_time.sp] $provisional]]

test reset-4.3 {reset times agree with trigger and target measures} -body {
    list [near [figure $run_0p92 high_11_light_reset_ps] [figure $timed light_reset_ps] 0.01] \
         [near [figure $run_0p92 high_11_heavy_reset_ps] [figure $timed heavy_reset_ps] 0.01]
} -result {ok ok}

# ----------------------------------------------------------------------
# a start that misses its state
# ----------------------------------------------------------------------
# With both reset gates on VGND inside the cell, the reset is held on
# and no Y-high start is reached. A row met without a fight must not
# pass.
test reset-5.1 {a start that misses its state voids the run} -body {
    set run_stuck
} -match regexp -result "^1\nError: Y of high_11 light is not high before RN falls\nrun.sh: reset_stuck failed, log in \[^\n\]*/runs/reset_stuck/as_written/run.log\$"

# ----------------------------------------------------------------------
# cleanup
# ----------------------------------------------------------------------
file delete -force $scratch
cleanupTests
