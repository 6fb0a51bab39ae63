# ======================================================================
# char_c2rn_1.test    c2rn_1 characterised at tt against a second simulation
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-char-c2rn-[pid]-[clock clicks]]
file mkdir $scratch

source [file join $root char char.tcl]

set corner   tt_025C_1v80
set netlist  [file join $cases c2rn_1_provisional.spice]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# c2rn_1 at tt on the provisional netlist, and the separate deck
# ----------------------------------------------------------------------
# Both runs read the provisional netlist in tests/cases, c2_1's schematic
# netlist with the reset devices added, so that the figures below stay
# fixed when the layout changes. The separate deck runs in the background
# while c2rn_1 is characterised.
proc hand_figures {pipe} {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        error "the separate deck failed: $message\n$text"
    }
    set figures {}
    foreach name {rise_delay rise_slew fall_ab fall_ab_slew fall_a fall_a_slew fall_b fall_b_slew} {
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
set hand_pipe [open |[list sh -c "cd '$hand_folder' && exec ngspice -b '[file join $cases char_c2rn_1_reset.sp]'" 2>@1] r]
set build [file join $scratch c2rn_1]
set failed [catch {char::characterise c2rn_1 $corner -build $build -netlist $netlist} message]
set hand_failed [catch {hand_figures $hand_pipe} hand]
set data_path [file join $build $corner c2rn_1.tcl]
set log [file join $build run $corner c2rn_1 c2rn_1.log]

proc arc {related edge} {
    foreach arc [dict get [slurp $::data_path] arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc edge] eq $edge} {
            return $arc
        }
    }
    error "no arc $related $edge"
}

proc at_reference {table} {
    char::lookup $table $grid::slews $grid::loads 0.059 0.009
}

proc within {value hand} {
    expr {abs($value - $hand) <= 0.02 * abs($hand)}
}

proc ready {} {
    if {$::failed} {
        error $::message
    }
    if {$::hand_failed} {
        error $::hand
    }
}

test char-c2rn-1.1 {c2rn_1 at tt gives full tables, ten leakage states and three input pins} -body {
    ready
    set data [slurp $data_path]
    set shapes {}
    foreach arc [dict get $data arcs] {
        foreach key {delay transition energy} {
            lappend shapes [llength [dict get $arc $key]] [llength [lindex [dict get $arc $key] 0]]
        }
    }
    list [llength [dict get $data arcs]] [lsort -unique $shapes] [llength [dict get $data leakage]] \
        [dict keys [dict get $data pins]]
} -result {6 7 10 {A B RN Y}}

test char-c2rn-1.2 {RN to Y rise when A&B is within 2% of the separate deck} -body {
    ready
    set arc [arc RN rise]
    list [dict get $arc when] [within [at_reference [dict get $arc delay]] [dict get $hand rise_delay]] \
        [within [at_reference [dict get $arc transition]] [dict get $hand rise_slew]]
} -result {A&B 1 1}

# In the separate deck the three falls differ by about 10%, so the
# table is matched to the nearest of them as well as held within 2% of
# the slowest.
test char-c2rn-1.3 {RN to Y fall is the slowest side state's, !A&B&Y, within 2%} -body {
    ready
    set arc [arc RN fall]
    set value [at_reference [dict get $arc delay]]
    set distances {}
    foreach side {fall_ab fall_a fall_b} {
        lappend distances [list $side [expr {abs($value - [dict get $hand $side])}]]
    }
    set slowest [lindex [lsort -real -decreasing -index 1 [list \
        [list fall_ab [dict get $hand fall_ab]] [list fall_a [dict get $hand fall_a]] \
        [list fall_b [dict get $hand fall_b]]]] 0 0]
    list [dict get $arc when] $slowest [lindex [lsort -real -index 1 $distances] 0 0] \
        [within $value [dict get $hand fall_b]] \
        [within [at_reference [dict get $arc transition]] [dict get $hand fall_b_slew]]
} -result {{} fall_b fall_b 1 1}

test char-c2rn-1.4 {RN's rise and fall are not swapped} -body {
    ready
    list [within [at_reference [dict get [arc RN rise] delay]] [dict get $hand fall_b]] \
        [within [at_reference [dict get [arc RN fall] delay]] [dict get $hand rise_delay]]
} -result {0 0}

# ----------------------------------------------------------------------
# ngspice output of the run above, missing, cut short or garbled
# ----------------------------------------------------------------------
proc write_log {text folder deck log} {
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
}

proc write_nothing {folder deck log} {}

# Runs the characteriser again with the given runner in place of
# ngspice. Returns the message and whether a data file was left.
proc rerun {case runner} {
    set build [file join $::scratch $case]
    set failed [catch {char::characterise c2rn_1 $::corner -build $build -netlist $::netlist -runner $runner} message]
    list $failed $message [file exists [file join $build $::corner c2rn_1.tcl]]
}

# The output with the first delay after a tag garbled, its exponent
# written with # for -.
proc garble_delay {text tag} {
    set start [string first "$tag\n" $text]
    if {$start < 0} {
        error "no $tag in the output"
    }
    if {![regexp -indices -start $start -line {^delay\s+=\s+(\S+)} $text -> value]} {
        error "no delay after $tag"
    }
    set number [string range $text {*}$value]
    if {[string first e- $number] < 0} {
        error "the delay '$number' after $tag has no negative exponent to garble"
    }
    string replace $text {*}$value [string map {e- e#} $number]
}

test char-c2rn-2.1 {the run's own output read again gives the same data} -body {
    ready
    set output [slurp $log]
    rerun again [list write_log $output]
    expr {[slurp [file join $scratch again $corner c2rn_1.tcl]] eq [slurp $data_path]}
} -result 1

test char-c2rn-2.2 {a missing output fails} -body {
    ready
    lassign [rerun missing write_nothing] code text left
    list $code [string match "c2rn_1 tt_025C_1v80: no ngspice output (*c2rn_1.log is missing)" $text] $left
} -result {1 1 0}

test char-c2rn-2.3 {an output cut before RN's rise fails, naming the arc} -body {
    ready
    set output [slurp $log]
    set cut [string range $output 0 [string first "@arc 4 0 0 0\n" $output]-1]
    lassign [rerun cut [list write_log $cut]] code text left
    list $code [string match "c2rn_1 tt_025C_1v80: the ngspice output ends before RN->Y rise when A&B at slew 0.01 ns, load 0.0025 pF, from A=1 B=1 RN=0 Y=0 (log *)" $text] $left
} -result {1 1 0}

test char-c2rn-2.4 {a garbled delay of RN's fall from its second side state fails} -body {
    ready
    set output [slurp $log]
    set garbled [garble_delay $output "@arc 5 1 3 2"]
    lassign [rerun garbled [list write_log $garbled]] code text left
    list $code [string match "c2rn_1 tt_025C_1v80: .meas delay gave '*e#*', which is no number, at RN->Y fall at slew 0.1317 ns, load 0.0185 pF, from A=0 B=1 RN=1 Y=1 (log *)" $text] $left
} -result {1 1 0}

# ----------------------------------------------------------------------
# Liberty and timed model from the run above
# ----------------------------------------------------------------------
# The library's other cells are not characterised here, so the Liberty
# holds c2rn_1 alone, with the stand-in LEF's area.
source [file join $root char liberty.tcl]

proc run_command {command} {
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [string trimright "$code\n$output" \n]
}

proc c2rn_liberty {} {
    set output [file join $::scratch lib c2rn_1.lib]
    set saved $liberty::logic
    set liberty::logic [dict filter $liberty::logic key c2rn_1]
    set failed [catch {liberty::main [list $::corner -data [file join $::build $::corner] \
        -lef [file join $::cases lef_c2rn_1] -output $output]} message]
    set liberty::logic $saved
    if {$failed} {
        error $message
    }
    return $output
}

test char-c2rn-3.1 {OpenSTA reads c2rn_1's Liberty with no warning} -body {
    ready
    set library [c2rn_liberty]
    set script [file join $scratch sta.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $library"
    puts $channel {puts "CELLS [llength [get_lib_cells */*]]"}
    close $channel
    set result [run_command [list sta -no_splash -no_init -exit $script]]
    list [lindex [split $result \n] 0] [regexp -all -line -nocase {^\[?(warning|error)} $result] \
        [regexp -line {^CELLS 1$} $result]
} -result {0 0 1}

test char-c2rn-3.2 {the RN rise path's fall is RN's fall with no condition} -body {
    ready
    set library [c2rn_liberty]
    set folder [file join $scratch verilog]
    set result [run_command [list [info nameofexecutable] [file join $root char verilog.tcl] -lib $library \
                                 -models [file join $cases models] -output $folder c2rn_1]]
    set rise [format %.3f [at_reference [dict get [arc RN rise] delay]]]
    set fall [format %.3f [at_reference [dict get [arc RN fall] delay]]]
    set paths [regexp -all -inline -line {^.*\(RN => Y\) = .*;$} [slurp [file join $folder c2rn_1.v]]]
    list [lindex [split $result \n] 0] [expr {$paths eq [list \
        "        if (A&B)   (RN => Y) = ($rise, $fall);" \
        "                   (RN => Y) = ($fall, $fall);"]}] [expr {$rise != $fall}]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
