# ======================================================================
# char_c2_1.test    c2_1 characterised at tt against a second simulation
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-char-c2-[pid]-[clock clicks]]
file mkdir $scratch

source [file join $root char char.tcl]

set corner tt_025C_1v80

proc dataset {path} {
    set channel [open $path r]
    set data [read $channel]
    close $channel
    return $data
}

# ----------------------------------------------------------------------
# c2_1 at tt against a second simulation
# ----------------------------------------------------------------------
# The separate deck runs in the background while c2_1 is
# characterised.
proc hand_figures {pipe} {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        error "the separate deck failed: $message\n$text"
    }
    set figures {}
    foreach name {rise_delay fall_delay rise_slew fall_slew} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![char::real $value]} {
            error "the separate deck gave no $name:\n$text"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    return $figures
}

set ::env(OMP_NUM_THREADS) 1
set hand_folder [file join $scratch hand]
file mkdir $hand_folder
set hand_pipe [open |[list sh -c "cd '$hand_folder' && exec ngspice -b '[file join $cases char_c2_1_delay.sp]'" 2>@1] r]
set c2_build [file join $scratch c2_1]
set c2_failed [catch {char::characterise c2_1 $corner -build $c2_build} c2_message]
set hand_failed [catch {hand_figures $hand_pipe} hand]

proc c2_arc {related edge} {
    set data [dataset [file join $::c2_build $::corner c2_1.tcl]]
    foreach arc [dict get $data arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc edge] eq $edge} {
            return $arc
        }
    }
    error "no arc $related $edge"
}

proc within {table hand} {
    set value [char::lookup $table $grid::slews $grid::loads 0.059 0.009]
    expr {abs($value - $hand) <= 0.02 * abs($hand)}
}

test char-4.1 {c2_1 at tt gives full tables} -body {
    if {$c2_failed} {
        error $c2_message
    }
    set data [dataset [file join $c2_build $corner c2_1.tcl]]
    set shapes {}
    foreach arc [dict get $data arcs] {
        foreach key {delay transition energy} {
            lappend shapes [llength [dict get $arc $key]] [llength [lindex [dict get $arc $key] 0]]
        }
    }
    list [dict keys $data] [lsort -unique $shapes] [llength [dict get $data leakage]] [dict keys [dict get $data input_energy]]
} -result {{cell corner process vdd temp slews loads pins arcs input_energy leakage} 7 6 {A B}}

test char-4.2 {A to Y rise when B is within 2% of the separate deck} -body {
    if {$hand_failed} {
        error $hand
    }
    list [within [dict get [c2_arc A rise] delay] [dict get $hand rise_delay]] \
        [within [dict get [c2_arc A rise] transition] [dict get $hand rise_slew]]
} -result {1 1}

test char-4.3 {A to Y fall when !B is within 2% of the separate deck} -body {
    if {$hand_failed} {
        error $hand
    }
    list [within [dict get [c2_arc A fall] delay] [dict get $hand fall_delay]] \
        [within [dict get [c2_arc A fall] transition] [dict get $hand fall_slew]]
} -result {1 1}

test char-4.4 {rise and fall are not swapped} -body {
    if {$hand_failed} {
        error $hand
    }
    list [dict get [c2_arc A rise] when] [dict get [c2_arc A fall] when] \
        [within [dict get [c2_arc A rise] delay] [dict get $hand fall_delay]] \
        [within [dict get [c2_arc A fall] delay] [dict get $hand rise_delay]]
} -result {B !B 0 0}

file delete -force $scratch
cleanupTests
