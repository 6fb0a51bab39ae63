# ======================================================================
# lat_1_liberty.test    lat_1 Liberty constraints against Q's push-out
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set deck      [file join $root tests cases lat_1_liberty.sp]
set liberty   [file join $root lib throughfifo__tt_025C_1v80.lib]
set extracted [file join $root build extracted lat_1.spice]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-lat-1-liberty-[pid]-[clock clicks]]
file mkdir $scratch

source [file join $root char compare.tcl]

set arcs {}

# ----------------------------------------------------------------------
# figures of the committed Liberty
# ----------------------------------------------------------------------
# Setup of each D edge at the reference slew of both pins, and G's
# minimum high pulse, in ns. The D and G arcs at the reference point
# go to arcs, in ps.
proc liberty_figures {path} {
    set library [libread::read_liberty $path lat_1]
    set cell [libread::named $library cell lat_1]
    if {$cell eq ""} {
        error "$path holds no lat_1"
    }
    set figures {}
    foreach edge {rise fall} {
        set timing [compare::timing_of [libread::named $cell pin D] G setup_falling ${edge}_constraint "lat_1 D"]
        set group [compare::single $timing ${edge}_constraint "lat_1 D setup_falling"]
        dict set figures setup_$edge [compare::constraint_at $library $group "lat_1 D ${edge}_constraint"]
    }
    set pulse [libread::attribute [libread::named $cell pin G] min_pulse_width_high]
    if {![string is double -strict $pulse]} {
        error "lat_1's G has no min_pulse_width_high"
    }
    dict set figures pulse $pulse

    set q [libread::named $cell pin Q]
    foreach {name related type kind} {
        setup_rise_wide D {}          cell_rise   setup_fall_wide D {}          cell_fall
        pulse_rise_wide G rising_edge cell_rise   pulse_fall_wide G rising_edge cell_fall
    } {
        set timing [compare::timing_of $q $related $type $kind "lat_1 Q"]
        set group [compare::single $timing $kind "lat_1 Q from $related"]
        dict set ::arcs $name [expr {1e3 * [compare::at_point $library $group "lat_1 $kind" \
                                                 $compare::slew $compare::load]}]
    }
    return $figures
}

# ----------------------------------------------------------------------
# the deck on the extracted netlist
# ----------------------------------------------------------------------
set names {setup_rise_wide setup_rise_figure setup_fall_wide setup_fall_figure
           pulse_rise_wide pulse_rise_figure pulse_fall_wide pulse_fall_figure}

# Delays in ps by name. A delay that ngspice could not measure, because
# Q never crossed 50%, is left out.
proc run_deck {figures} {
    if {![file isfile $::extracted]} {
        error "no extracted netlist $::extracted; make extract writes it"
    }
    set folder [file join $::scratch deck]
    file mkdir $folder
    file copy -force $::extracted [file join $folder lat_1.spice]
    set channel [open [file join $folder figures.spice] w]
    dict for {name value} $figures {
        puts $channel [format ".param %-10s = %.6ge-9" $name $value]
    }
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set pipe [open |[list sh -c "cd '$folder' && exec ngspice -b '$::deck'" 2>@1] r]
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        error "ngspice failed: $message\n$text"
    }
    if {![regexp -line {^@end\s*$} $text]} {
        error "the deck's output ends early:\n$text"
    }
    set delays {}
    foreach name $::names {
        if {[regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            if {![string is double -strict $value]} {
                error "the deck gave '$value' for $name"
            }
            dict set delays $name [expr {1e12 * $value}]
        }
    }
    return $delays
}

set failed [catch {
    set figures [liberty_figures $liberty]
    set delays [run_deck $figures]
} message]

proc ready {} {
    if {$::failed} {
        error $::message
    }
}

# Q's delay at the figure against its delay with a wide separation.
proc push_out {case} {
    ready
    if {![dict exists $::delays ${case}_wide]} {
        error "Q never crossed 50% with a wide separation ($case)"
    }
    set wide [dict get $::delays ${case}_wide]
    if {![dict exists $::delays ${case}_figure]} {
        return "Q never crossed 50% at the figure"
    }
    set delay [dict get $::delays ${case}_figure]
    if {$delay <= 1.1 * $wide} {
        return within
    }
    format "%.1f ps, %.2f times %.1f ps" $delay [expr {$delay / $wide}] $wide
}

# ----------------------------------------------------------------------
# nominal delays against the Liberty's arcs
# ----------------------------------------------------------------------
# The wide runs are the Liberty's D to Q (G high) and G to Q arcs at
# the reference point, so a deck that measured the wrong edge or pin
# would show here (D to Q rise and fall differ by 18 ps at tt).
test lat-liberty-1.1 {the wide runs give the Liberty's D and G arcs within 2 ps} -body {
    ready
    lmap name {setup_rise_wide setup_fall_wide pulse_rise_wide pulse_fall_wide} {
        expr {abs([dict get $delays $name] - [dict get $arcs $name]) <= 2.0}
    }
} -result {1 1 1 1}

test lat-liberty-1.2 {no wide run matches the other Q edge's arc} -body {
    ready
    lmap {name other} {setup_rise_wide setup_fall_wide setup_fall_wide setup_rise_wide} {
        expr {abs([dict get $delays $name] - [dict get $arcs $other]) <= 2.0}
    }
} -result {0 0}

# ----------------------------------------------------------------------
# push-out at the Liberty's figures
# ----------------------------------------------------------------------
test lat-liberty-2.1 {with D rising at the Liberty setup, Q's delay is within 10% of its nominal} -body {
    push_out setup_rise
} -result within

test lat-liberty-2.2 {with D falling at the Liberty setup, Q's delay is within 10% of its nominal} -body {
    push_out setup_fall
} -result within

test lat-liberty-2.3 {a G pulse of the Liberty's width raises Q within 10% of its nominal delay} -body {
    push_out pulse_rise
} -result within

test lat-liberty-2.4 {a G pulse of the Liberty's width lowers Q within 10% of its nominal delay} -body {
    push_out pulse_fall
} -result within

file delete -force $scratch
cleanupTests
