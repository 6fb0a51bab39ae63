# ======================================================================
# char.test    characteriser grid, side states, ngspice output, figures
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-char-[pid]-[clock clicks]]
file mkdir $scratch

source [file join $root char char.tcl]

set corner  tt_025C_1v80
set slews   {0.026 0.1317}
set loads   {0.0025 0.0185}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set canned [slurp [file join $cases char_inv_1_tt_2x2.out]]

# The text must occur exactly once, so that a case can never pass
# because its edit missed.
proc edit {text old new} {
    set shorter [string map [list $old ""] $text]
    set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
    if {$count != 1} {
        error "edit: '$old' found $count times"
    }
    return [string map [list $old $new] $text]
}

proc cut {text before} {
    set at [string first $before $text]
    if {$at < 0} {
        error "cut: '$before' not found"
    }
    return [string range $text 0 $at-1]
}

# Runners that stand in for ngspice: one writes the given text as its
# output, the other writes nothing.
proc write_log {text folder deck log} {
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
}

proc write_nothing {folder deck log} {}

proc note_run {text folder deck log} {
    set ::ran 1
    write_log $text $folder $deck $log
}

# Characterises inv_1 on the 2 x 2 grid with a canned output. Returns
# the error message, or "ok", and leaves the data file's path in
# ::data. A stale data file is put in place first, so that a failed run
# must also remove it.
proc canned_run {case runner args} {
    set build [file join $::scratch $case]
    set ::data [file join $build $::corner inv_1.tcl]
    file mkdir [file dirname $::data]
    set channel [open $::data w]
    puts $channel "cell stale"
    close $channel
    set options [list -build $build -runner $runner -slews $::slews -loads $::loads {*}$args]
    if {[catch {char::characterise inv_1 $::corner {*}$options} message]} {
        return $message
    }
    return ok
}

proc fails_with {message pattern} {
    expr {[string match $pattern $message] && ![file exists $::data]}
}

proc dataset {path} {
    set channel [open $path r]
    set data [read $channel]
    close $channel
    return $data
}

# char.tcl run as a script: its exit code and its output.
proc run_script {args} {
    set command [list [info nameofexecutable] [file join $::root char char.tcl] {*}$args]
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return "$code\n$output"
}

# ----------------------------------------------------------------------
# grid limits
# ----------------------------------------------------------------------
set table {{1.0 2.0 3.0 4.0 5.0 6.0 7.0} {2.0 3.0 4.0 5.0 6.0 7.0 8.0}
           {3.0 4.0 5.0 6.0 7.0 8.0 9.0} {4.0 5.0 6.0 7.0 8.0 9.0 10.0}
           {5.0 6.0 7.0 8.0 9.0 10.0 11.0} {6.0 7.0 8.0 9.0 10.0 11.0 12.0}
           {7.0 8.0 9.0 10.0 11.0 12.0 13.0}}

test char-1.1 {a grid point gives its own entry} -body {
    char::lookup $table $grid::slews $grid::loads 0.059 0.009
} -result 4.0

test char-1.2 {both ends of both axes are inside the grid} -body {
    list [char::lookup $table $grid::slews $grid::loads 0.01 0.0025] \
        [char::lookup $table $grid::slews $grid::loads 1.5 0.2381]
} -result {1.0 13.0}

test char-1.3 {halfway between points is interpolated} -body {
    format %.4f [char::lookup $table $grid::slews $grid::loads 0.0425 0.01375]
} -result 4.0000

test char-1.4 {a slew just under the grid fails} -body {
    char::lookup $table $grid::slews $grid::loads 0.00999 0.009
} -returnCodes error -result {slew 0.00999 ns is outside the grid, 0.01 to 1.5 ns}

test char-1.5 {a slew just over the grid fails} -body {
    char::lookup $table $grid::slews $grid::loads 1.50001 0.009
} -returnCodes error -result {slew 1.50001 ns is outside the grid, 0.01 to 1.5 ns}

test char-1.6 {a load just under the grid fails} -body {
    char::lookup $table $grid::slews $grid::loads 0.059 0.00249
} -returnCodes error -result {load 0.00249 pF is outside the grid, 0.0025 to 0.2381 pF}

test char-1.7 {a load just over the grid fails} -body {
    char::lookup $table $grid::slews $grid::loads 0.059 0.23811
} -returnCodes error -result {load 0.23811 pF is outside the grid, 0.0025 to 0.2381 pF}

test char-1.8 {a grid that starts just over the reference slew stops before ngspice} -body {
    set ran 0
    set message [canned_run reference_slew [list note_run $canned] -slews {0.0591 0.1317}]
    list [fails_with $message "inv_1 tt_025C_1v80: the reference point's slew 0.059 ns lies outside the grid's slews, 0.0591 to 0.1317 ns"] $ran
} -result {1 0}

test char-1.9 {a grid that ends just under the reference load stops before ngspice} -body {
    set ran 0
    set message [canned_run reference_load [list note_run $canned] -loads {0.0025 0.0089}]
    list [fails_with $message "inv_1 tt_025C_1v80: the reference point's load 0.009 pF lies outside the grid's loads, 0.0025 to 0.0089 pF"] $ran
} -result {1 0}

test char-1.14 {a grid that ends just under the reference slew stops before ngspice} -body {
    set ran 0
    set message [canned_run reference_slew_high [list note_run $canned] -slews {0.026 0.0589}]
    list [fails_with $message "inv_1 tt_025C_1v80: the reference point's slew 0.059 ns lies outside the grid's slews, 0.026 to 0.0589 ns"] $ran
} -result {1 0}

test char-1.15 {a grid that starts just over the reference load stops before ngspice} -body {
    set ran 0
    set message [canned_run reference_load_low [list note_run $canned] -loads {0.0091 0.0185}]
    list [fails_with $message "inv_1 tt_025C_1v80: the reference point's load 0.009 pF lies outside the grid's loads, 0.0091 to 0.0185 pF"] $ran
} -result {1 0}

test char-1.16 {grids whose ends are the reference point run} -body {
    set ran 0
    set message [canned_run reference_ends [list note_run $canned] -slews {0.026 0.059} -loads {0.009 0.0185}]
    list $message $ran
} -result {ok 1}

test char-1.10 {a grid that does not rise fails} -body {
    set message [canned_run falling_grid [list write_log $canned] -loads {0.0185 0.0025}]
    fails_with $message "*loads do not rise*"
} -result 1

test char-1.11 {a leakage state that is several states fails} -setup {
    set saved $cells::table
    dict set cells::table c2_1 leakage {!A !A&B&Y}
} -body {
    set cell [char::cell c2_1]
    char::leakage_states $cell [char::explore $cell]
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {c2_1: the leakage state '!A' matches 3 reachable states, not one}

test char-1.12 {c2_1 has the six leakage states with Y held where A and B differ} -body {
    set cell [char::cell c2_1]
    lsort [dict keys [char::explore $cell]]
} -result {{A=0 B=0 Y=0} {A=0 B=1 Y=0} {A=0 B=1 Y=1} {A=1 B=0 Y=0} {A=1 B=0 Y=1} {A=1 B=1 Y=1}}

test char-1.13 {c2_1 arcs start from the opposite output level} -body {
    set cell [char::cell c2_1]
    set states [char::explore $cell]
    lmap arc [dict get $cell arcs] {
        char::show $cell [dict get [lindex [char::sides $cell $states $arc] 0] before]
    }
} -result {{A=0 B=1 Y=0} {A=1 B=0 Y=1} {A=1 B=0 Y=0} {A=0 B=1 Y=1}}

# ----------------------------------------------------------------------
# slowest side state
# ----------------------------------------------------------------------
proc point {delay transition energy} {
    dict create delay $delay transition $transition energy $energy
}

test char-2.1 {the slowest side is kept at each point, second side slower first} -body {
    set first  [list [list [point 1.0 10.0 100.0] [point 2.0 20.0 200.0]]]
    set second [list [list [point 1.5 15.0 150.0] [point 1.8 18.0 180.0]]]
    char::slowest [list $first $second]
} -result {{{delay 1.5 transition 15.0 energy 150.0} {delay 2.0 transition 20.0 energy 200.0}}}

test char-2.2 {the slowest side is kept at each point, in the other order} -body {
    set first  [list [list [point 1.0 10.0 100.0] [point 2.0 20.0 200.0]]]
    set second [list [list [point 1.5 15.0 150.0] [point 1.8 18.0 180.0]]]
    char::slowest [list $second $first]
} -result {{{delay 1.5 transition 15.0 energy 150.0} {delay 2.0 transition 20.0 energy 200.0}}}

# A stub cell whose input B has no effect, so that the arc leaves B
# free and has two side states. Its measurements are made up.
proc stub_results {slower} {
    set saved $cells::table
    dict set cells::table stub {
        inputs {A B} outputs {Y} power VPWR ground VGND legal {}
        function {Y {!A}}
        arcs {{related A pin Y edge rise when {}}}
        leakage {{!A&!B} {!A&B} {A&!B} {A&B}}
    }
    set cell [char::cell stub]
    lassign [char::deck $cell $::corner $::slews $::loads stub.spice {A B Y VPWR VGND}] text plan
    set cells::table $saved

    set measured {}
    dict for {tag entry} $plan {
        set values {charge -1e-15 charge.window 1e-9 standing -1e-12 final_y 1.8
                    input_charge 3e-15 input_charge.window 1e-9 input_standing 0}
        if {[dict get $entry kind] eq "arc"} {
            set side [dict get [dict get $entry move] before B]
            set point [expr {2 * [dict get $entry i] + [dict get $entry j]}]
            set delay [expr {(1 + $point) * 1e-11}]
            if {[lindex $slower $point] == $side} {
                set delay [expr {$delay + 5e-12}]
            }
            dict set values delay $delay
            dict set values transition [expr {$side ? 3e-11 : 2e-11}]
        } elseif {[dict get $entry kind] eq "pin"} {
            dict set values final_y [expr {1.8 * [dict get $entry move after Y]}]
        } else {
            dict set values final_y [expr {1.8 * [dict get $entry state before Y]}]
        }
        dict set measured $tag $values
    }
    set data [char::results $cell $::corner $plan $measured $::slews $::loads]
    set arc [lindex [dict get $data arcs] 0]
    return [list [dict get $arc delay] [dict get $arc transition]]
}

test char-2.3 {a free input gives two side states} -body {
    set saved $cells::table
    dict set cells::table stub {
        inputs {A B} outputs {Y} power VPWR ground VGND legal {}
        function {Y {!A}}
        arcs {{related A pin Y edge rise when {}}}
        leakage {{!A&!B} {!A&B} {A&!B} {A&B}}
    }
    set cell [char::cell stub]
    set sides [char::sides $cell [char::explore $cell] [lindex [dict get $cell arcs] 0]]
    set cells::table $saved
    lsort [lmap side $sides {char::show $cell [dict get $side before]}]
} -result {{A=1 B=0 Y=0} {A=1 B=1 Y=0}}

test char-2.4 {the table keeps the slower side state, B=1 slower at two points} -body {
    stub_results {1 0 0 1}
} -result {{{0.015 0.025} {0.035 0.045}} {{0.03 0.02} {0.02 0.03}}}

test char-2.5 {the table keeps the slower side state, B=0 slower at the same two} -body {
    stub_results {0 1 1 0}
} -result {{{0.015 0.025} {0.035 0.045}} {{0.02 0.03} {0.03 0.02}}}

# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------
test char-3.1 {the canned output gives a data file} -body {
    set message [canned_run good [list write_log $canned]]
    set data [dataset $::data]
    set arc [lindex [dict get $data arcs] 0]
    list $message [dict keys $data] [lindex [dict get $arc delay] 0 0] \
        [dict get $data pins A capacitance] [dict get $data leakage]
} -result {ok {cell corner process vdd temp slews loads pins arcs input_energy leakage} 0.0314181 0.00270956 {{when !A value 0.00334664} {when A value 0.546389}}}

test char-3.2 {the data file has one key a line} -body {
    canned_run good_lines [list write_log $canned]
    lmap line [split [string trim [slurp $::data]] \n] {lindex $line 0}
} -result {cell corner process vdd temp slews loads pins arcs input_energy leakage}

test char-3.3 {a missing output fails} -body {
    set message [canned_run missing write_nothing]
    fails_with $message "inv_1 tt_025C_1v80: no ngspice output (*inv_1.log is missing)"
} -result 1

test char-3.4 {a truncated output fails} -body {
    set message [canned_run truncated [list write_log [cut $canned "@arc 1 0 1 0"]]]
    fails_with $message "inv_1 tt_025C_1v80: the ngspice output ends before A->Y fall at slew 0.1317 ns, load 0.0025 pF, from A=0 Y=1 (log *)"
} -result 1

test char-3.5 {a garbled number fails} -body {
    set text [edit $canned "delay               =  1.021155e-10" "delay               =  1.02#155e-10"]
    set message [canned_run garbled [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: .meas delay gave '1.02#155e-10', which is no number, at A->Y fall at slew 0.026 ns, load 0.0185 pF, from A=0 Y=1 (log *)"
} -result 1

test char-3.6 {a NaN fails} -body {
    set text [edit $canned "transition          =  5.079738e-11" "transition          =  nan"]
    set message [canned_run nan [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: .meas transition gave 'nan', which is no number, at A->Y rise at slew 0.1317 ns, load 0.0025 pF*"
} -result 1

test char-3.7 {a failed .meas fails} -body {
    set line "delay               =  6.005748e-11 targ=  5.019807e-09 trig=  4.959750e-09"
    set failure "Error: measure  delay  trig(TRIG) : out of interval\n meas tran delay trig v(a) val=0.9 td=4.84e-09 rise=1 targ v(y) val=0.9 td=4.84e-09 fall=1 failed!"
    set message [canned_run failed_meas [list write_log [edit $canned $line $failure]]]
    fails_with $message "inv_1 tt_025C_1v80: .meas delay failed at A->Y fall at slew 0.1317 ns, load 0.0025 pF, from A=0 Y=1 (log *)"
} -result 1

test char-3.8 {an output without its end mark fails} -body {
    set message [canned_run no_end [list write_log [edit $canned "@end\n" ""]]]
    fails_with $message "inv_1 tt_025C_1v80: the ngspice output has no end mark (log *)"
} -result 1

test char-3.9 {a transition of zero fails} -body {
    set text [edit $canned "transition          =  2.213841e-11" "transition          =  0.000000e+00"]
    set message [canned_run zero_transition [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: transition 0.000000e+00 s is not positive at A->Y fall at slew 0.026 ns, load 0.0025 pF, from A=0 Y=1"
} -result 1

# The delay of A->Y fall at 0.026 ns and 0.0025 pF is made -31.94688 ps
# and at 0.026 ns and 0.0185 pF zero, so the table's first row reads
# -0.0319469 and 0 ns.
test char-3.10 {a negative delay and a delay of zero are written as they are} -body {
    set text [edit $canned "delay               =  3.194688e-11" "delay               =  -3.194688e-11"]
    set text [edit $text "delay               =  1.021155e-10" "delay               =  0.000000e+00"]
    set message [canned_run negative_delay [list write_log $text]]
    set arc [lindex [dict get [dataset $::data] arcs] 1]
    list $message [dict get $arc edge] [lindex [dict get $arc delay] 0]
} -result {ok fall {-0.0319469 0}}

test char-3.11 {an error that ngspice reports inside a run fails} -body {
    set text [edit $canned "@pin 1\n" "@pin 1\nError: no such vector loads\n"]
    set message [canned_run reported [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: ngspice reported 'Error: no such vector loads' during A fall from A=1 Y=0 (log *)"
} -result 1

test char-3.12 {an output that ends at the wrong level fails} -body {
    set text [edit $canned "final_y             =  5.869177e-07\n@end" "final_y             =  9.000000e-01\n@end"]
    set message [canned_run lost_state [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: Y ends at 9.000000e-01 V after the leakage state A=1 Y=0, where the function gives 0"
} -result 1

test char-3.13 {ngspice missing from PATH fails} -setup {
    set saved $char::ngspice
    set char::ngspice throughfifo-no-such-ngspice
} -body {
    set message [canned_run no_ngspice char::simulate]
    fails_with $message "inv_1 tt_025C_1v80: ngspice (throughfifo-no-such-ngspice) is not on PATH"
} -cleanup {
    set char::ngspice $saved
} -result 1

test char-3.14 {ngspice exiting with an error fails} -setup {
    set saved $char::ngspice
    set fake [file join $scratch fake-ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\necho '@end'\nexit 3"
    close $channel
    file attributes $fake -permissions 0755
    set char::ngspice $fake
} -body {
    set message [canned_run exit_status char::simulate]
    fails_with $message "inv_1 tt_025C_1v80: ngspice exited with status 3 (log *)"
} -cleanup {
    set char::ngspice $saved
} -result 1

test char-3.15 {a negative transition fails} -body {
    set text [edit $canned "transition          =  1.292046e-10" "transition          =  -1.292046e-10"]
    set message [canned_run negative_transition [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: transition -1.292046e-10 s is not positive at A->Y rise at slew 0.026 ns, load 0.0185 pF, from A=1 Y=0"
} -result 1

test char-3.16 {a transition of 1 fs is written as it is} -body {
    set text [edit $canned "transition          =  1.292046e-10" "transition          =  1.000000e-15"]
    set message [canned_run small_transition [list write_log $text]]
    set arc [lindex [dict get [dataset $::data] arcs] 0]
    list $message [dict get $arc edge] [lindex [dict get $arc transition] 0]
} -result {ok rise {0.0257102 1e-06}}

test char-3.17 {a NaN delay fails} -body {
    set text [edit $canned "delay               =  6.183758e-11" "delay               =  -nan"]
    set message [canned_run nan_delay [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: .meas delay gave '-nan', which is no number, at A->Y rise at slew 0.1317 ns, load 0.0025 pF, from A=1 Y=0 (log *)"
} -result 1

test char-3.18 {a missing delay fails} -body {
    set text [edit $canned "delay               =  1.021155e-10 targ=  4.973781e-09 trig=  4.871665e-09\n" ""]
    set message [canned_run missing_delay [list write_log $text]]
    fails_with $message "inv_1 tt_025C_1v80: ngspice printed no .meas delay at A->Y fall at slew 0.026 ns, load 0.0185 pF, from A=0 Y=1 (log *)"
} -result 1

# ngspice runs in the run folder. The stand-in fails unless the deck
# and the netlist that the deck includes are found from there.
test char-3.19 {a relative build path and netlist work from the run folder} -setup {
    set saved $char::ngspice
    set fake [file join $scratch fake-ngspice-relative]
    set channel [open $fake w]
    puts $channel "#!/bin/sh"
    puts $channel {test -f "$2" || { echo "no deck $2"; exit 4; }}
    puts $channel {netlist=$(sed -n 's/^\.include //p' "$2")}
    puts $channel {test -f "$netlist" || { echo "no netlist $netlist"; exit 5; }}
    puts $channel "cat '[file join $cases char_inv_1_tt_2x2.out]'"
    close $channel
    file attributes $fake -permissions 0755
    set char::ngspice $fake
    set here [pwd]
    set relative [file join $scratch relative]
    file mkdir $relative
    file copy -force [file join $root build extracted inv_1.spice] [file join $relative inv_1.spice]
    cd $relative
} -body {
    lassign [char::characterise inv_1 $corner -build build -netlist inv_1.spice -slews $slews -loads $loads] path runs
    list [expr {$path eq [file join $relative build $corner inv_1.tcl]}] [file isfile $path] $runs
} -cleanup {
    cd $here
    set char::ngspice $saved
} -result {1 1 12}

# ----------------------------------------------------------------------
# energy and capacitance against hand calculations
# ----------------------------------------------------------------------
# A stub cell with Y = !A, where B only loads, with a rising and a
# falling arc. Every move of B leaves Y, so B has input energy. The
# stub's measures are made up: those that measure gives for a plan entry
# replace the defaults.
proc stub_plan {} {
    set saved $cells::table
    dict set cells::table stub {
        inputs {A B} outputs {Y} power VPWR ground VGND legal {}
        function {Y {!A}}
        arcs {{related A pin Y edge rise when {}} {related A pin Y edge fall when {}}}
        leakage {{!A&!B} {!A&B} {A&!B} {A&B}}
    }
    set cell [char::cell stub]
    lassign [char::deck $cell $::corner $::slews $::loads stub.spice {A B Y VPWR VGND}] text plan
    set cells::table $saved
    return [list $cell $plan]
}

proc stub_data {measure} {
    lassign [stub_plan] cell plan
    set measured {}
    dict for {tag entry} $plan {
        switch -- [dict get $entry kind] {
            arc {
                set values {delay 1e-11 transition 2e-11 charge -1e-15 charge.window 1e-9 standing 0}
                set y [dict get $entry move after Y]
            }
            pin {
                set values {input_charge 3e-15 input_charge.window 1e-9 input_standing 0
                            charge -1e-15 charge.window 1e-9 standing 0}
                set y [dict get $entry move after Y]
            }
            leak {
                set values {standing -1e-12}
                set y [dict get $entry state before Y]
            }
        }
        dict set values final_y [expr {1.8 * $y}]
        dict set measured $tag [dict merge $values [{*}$measure $entry]]
    }
    return [char::results $cell $::corner $plan $measured $::slews $::loads]
}

# Measures of an input move, by "pin edge A=level" of its start.
proc by_move {table entry} {
    if {[dict get $entry kind] ne "pin"} {
        return {}
    }
    set move [dict get $entry move]
    set pin [dict get $move pin]
    set key "$pin [expr {[dict get $move after $pin] ? "rise" : "fall"}] A=[dict get $move before A]"
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return {}
}

# Supply charge of each arc (C) by load, the same at every slew.
proc by_load {rise fall entry} {
    if {[dict get $entry kind] ne "arc"} {
        return {}
    }
    set charges [expr {[dict get $entry arc] == 0 ? $rise : $fall}]
    return [list charge [lindex $charges [dict get $entry j]]]
}

test char-6.1 {the stub's moves of B start from A=0 and then from A=1} -body {
    lassign [stub_plan] cell plan
    set found {}
    dict for {tag entry} $plan {
        if {[dict get $entry kind] eq "pin" && [dict get $entry move pin] eq "B"} {
            lappend found [char::describe $cell $entry $slews $loads]
        }
    }
    set found
} -result {{B rise from A=0 B=0 Y=1} {B fall from A=0 B=1 Y=1} {B rise from A=1 B=0 Y=0} {B fall from A=1 B=1 Y=0}}

# At 1.8 V the supply draws -1.8 V times its charge, and a rise takes
# off C V^2 of the load.
#   rise, 2.5 fF:   1.8 * 1e-14 = 18 fJ,  less 2.5 fF * 3.24 V^2 = 8.1 fJ,    9.9 fJ
#   rise, 18.5 fF:  1.8 * 4e-14 = 72 fJ,  less 18.5 fF * 3.24 V^2 = 59.94 fJ, 12.06 fJ
#   fall, 2.5 fF:   1.8 * 2e-15 = 3.6 fJ, nothing taken off
#   fall, 18.5 fF:  1.8 * 3e-15 = 5.4 fJ, nothing taken off
# Half of C V^2 would give 13.95 and 42.03 fJ for the rise.
test char-6.2 {arc energy: a rise takes off all of C V^2 of the load, a fall none} -body {
    set data [stub_data [list by_load {-1e-14 -4e-14} {-2e-15 -3e-15}]]
    lmap arc [dict get $data arcs] {list [dict get $arc edge] [dict get $arc energy]}
} -result {{rise {{0.0099 0.01206} {0.0099 0.01206}}} {fall {{0.0036 0.0054} {0.0036 0.0054}}}}

# Capacitance is the input charge over 1.8 V.
#   3.6e-15 C is 2.0 fF, 2.7e-15 C 1.5 fF, 1.8e-15 C 1.0 fF,
#   2.16e-15 C 1.2 fF and 4.5e-15 C 2.5 fF.
test char-6.3 {pin capacitance: greatest rise first, greatest fall last, rise greater} -body {
    set data [stub_data [list by_move {
        {B rise A=0}  {input_charge 3.6e-15}
        {B rise A=1}  {input_charge 2.7e-15}
        {B fall A=0}  {input_charge -1.8e-15}
        {B fall A=1}  {input_charge -2.16e-15}
    }]]
    dict get $data pins B
} -result {direction input capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.0012}

test char-6.4 {pin capacitance: greatest rise last, greatest fall first, fall greater} -body {
    set data [stub_data [list by_move {
        {B rise A=0}  {input_charge 2.7e-15}
        {B rise A=1}  {input_charge 3.6e-15}
        {B fall A=0}  {input_charge -4.5e-15}
        {B fall A=1}  {input_charge -2.16e-15}
    }]]
    dict get $data pins B
} -result {direction input capacitance 0.0025 rise_capacitance 0.002 fall_capacitance 0.0025}

# The supply draws -1.8 V times its charge less the standing current
# over the 1 ns window, -1e-6 A * 1e-9 s = -1e-15 C.
#   charge -3e-15 C:    1.8 * 2e-15   = 3.6 fJ
#   charge -2e-15 C:    1.8 * 1e-15   = 1.8 fJ
#   charge -1.5e-15 C:  1.8 * 0.5e-15 = 0.9 fJ
#   charge -2.5e-15 C:  1.8 * 1.5e-15 = 2.7 fJ
# The least would give 1.8 fJ for the rise and 0.9 fJ for the fall.
test char-6.5 {input energy is the greatest move's, greatest rise first, greatest fall last} -body {
    set data [stub_data [list by_move {
        {B rise A=0}  {charge -3e-15   standing -1e-6}
        {B rise A=1}  {charge -2e-15   standing -1e-6}
        {B fall A=0}  {charge -1.5e-15 standing -1e-6}
        {B fall A=1}  {charge -2.5e-15 standing -1e-6}
    }]]
    dict get $data input_energy
} -result {B {rise 0.0036 fall 0.0027}}

test char-6.6 {input energy is the greatest move's, greatest rise last, greatest fall first} -body {
    set data [stub_data [list by_move {
        {B rise A=0}  {charge -2e-15   standing -1e-6}
        {B rise A=1}  {charge -3e-15   standing -1e-6}
        {B fall A=0}  {charge -2.5e-15 standing -1e-6}
        {B fall A=1}  {charge -1.5e-15 standing -1e-6}
    }]]
    dict get $data input_energy
} -result {B {rise 0.0036 fall 0.0027}}

# ----------------------------------------------------------------------
# leakage floor of a cell without transistors
# ----------------------------------------------------------------------
# A stub cell with no pins, like a filler, whose one leakage state reads
# the given standing current (A, ngspice's sign: positive flows back
# into the supply). The floor is 1 pA, 1.8 pW at 1.8 V.
proc leak_results {transistors standing} {
    set saved $cells::table
    dict set cells::table stub {
        inputs {} outputs {} power VPWR ground VGND legal {}
        function {} arcs {} leakage {{}}
    }
    set cell [char::cell stub]
    lassign [char::deck $cell $::corner $::slews $::loads stub.spice {VPWR VGND}] text plan
    set cells::table $saved
    dict set cell transistors $transistors

    set measured {}
    dict for {tag entry} $plan {
        dict set measured $tag [dict create standing $standing]
    }
    set data [char::results $cell $::corner $plan $measured $::slews $::loads]
    return [dict get $data leakage]
}

test char-5.1 {no transistors, 0.99 pA back into the supply reads as zero} -body {
    leak_results 0 0.99e-12
} -result {{when {} value 0}}

test char-5.2 {no transistors, 1.01 pA back into the supply fails} -body {
    leak_results 0 1.01e-12
} -returnCodes error -match glob -result {stub tt_025C_1v80: the supply takes current back (-1.818*e-12 W) in the leakage state of the cell}

test char-5.3 {no transistors, 0.99 pA drawn reads as zero} -body {
    leak_results 0 -0.99e-12
} -result {{when {} value 0}}

test char-5.4 {no transistors, 1.01 pA drawn is kept} -body {
    leak_results 0 -1.01e-12
} -result {{when {} value 0.001818}}

test char-5.5 {with transistors, 1 fA back into the supply fails} -body {
    leak_results 2 1e-15
} -returnCodes error -match glob -result {stub tt_025C_1v80: the supply takes current back (-1.8*e-15 W) in the leakage state of the cell}

test char-5.6 {with transistors, 0.99 pA drawn is kept} -body {
    leak_results 2 -0.99e-12
} -result {{when {} value 0.001782}}

# ----------------------------------------------------------------------
# c2rn_1
# ----------------------------------------------------------------------
test char-9.1 {c2rn_1 reaches ten states, with Y low wherever RN is low} -body {
    set cell [char::cell c2rn_1]
    lsort [dict keys [char::explore $cell]]
} -result {{A=0 B=0 RN=0 Y=0} {A=0 B=0 RN=1 Y=0} {A=0 B=1 RN=0 Y=0} {A=0 B=1 RN=1 Y=0} {A=0 B=1 RN=1 Y=1} {A=1 B=0 RN=0 Y=0} {A=1 B=0 RN=1 Y=0} {A=1 B=0 RN=1 Y=1} {A=1 B=1 RN=0 Y=0} {A=1 B=1 RN=1 Y=1}}

test char-9.2 {c2rn_1 arcs start from the opposite level, RN's fall from three states} -body {
    set cell [char::cell c2rn_1]
    set states [char::explore $cell]
    lmap arc [dict get $cell arcs] {
        list [char::arc_name $arc] [lsort [lmap side [char::sides $cell $states $arc] {
            char::show $cell [dict get $side before]
        }]]
    }
} -result {{{A->Y rise when B&RN} {{A=0 B=1 RN=1 Y=0}}} {{A->Y fall when !B&RN} {{A=1 B=0 RN=1 Y=1}}} {{B->Y rise when A&RN} {{A=1 B=0 RN=1 Y=0}}} {{B->Y fall when !A&RN} {{A=0 B=1 RN=1 Y=1}}} {{RN->Y rise when A&B} {{A=1 B=1 RN=0 Y=0}}} {{RN->Y fall} {{A=0 B=1 RN=1 Y=1} {A=1 B=0 RN=1 Y=1} {A=1 B=1 RN=1 Y=1}}}}

test char-9.3 {each of c2rn_1's ten leakage entries is one reachable state} -body {
    set cell [char::cell c2rn_1]
    lmap state [char::leakage_states $cell [char::explore $cell]] {
        list [dict get $state when] [char::show $cell [dict get $state before]]
    }
} -result {{!A&!B&!RN&!Y {A=0 B=0 RN=0 Y=0}} {!A&B&!RN&!Y {A=0 B=1 RN=0 Y=0}} {A&!B&!RN&!Y {A=1 B=0 RN=0 Y=0}} {A&B&!RN&!Y {A=1 B=1 RN=0 Y=0}} {!A&!B&RN&!Y {A=0 B=0 RN=1 Y=0}} {!A&B&RN&!Y {A=0 B=1 RN=1 Y=0}} {!A&B&RN&Y {A=0 B=1 RN=1 Y=1}} {A&!B&RN&!Y {A=1 B=0 RN=1 Y=0}} {A&!B&RN&Y {A=1 B=0 RN=1 Y=1}} {A&B&RN&Y {A=1 B=1 RN=1 Y=1}}}

test char-9.4 {c2rn_1 without its leakage entry for A and B high in reset fails} -setup {
    set saved $cells::table
    dict set cells::table c2rn_1 leakage [lsearch -all -inline -not -exact \
        [dict get $cells::table c2rn_1 leakage] A&B&!RN&!Y]
} -body {
    set cell [char::cell c2rn_1]
    char::leakage_states $cell [char::explore $cell]
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {c2rn_1: the reachable state A=1 B=1 RN=0 Y=0 has no leakage entry}

test char-9.5 {one leakage entry for the whole reset fails} -setup {
    set saved $cells::table
    dict set cells::table c2rn_1 leakage [concat {!RN} [lrange [dict get $cells::table c2rn_1 leakage] 4 end]]
} -body {
    set cell [char::cell c2rn_1]
    char::leakage_states $cell [char::explore $cell]
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {c2rn_1: the leakage state '!RN' matches 4 reachable states, not one}

# c2rn_1 on the 2 x 2 grid with made-up measures. At grid point p
# (2 i + j) every delay is 10 + p ps, and RN to Y fall adds 1, 2 and 3 ps
# for its three side states in the order of char::sides, and 5 ps more
# for the side named slowest at p. Each side's transition (20, 30 or
# 40 ps by the same order) shows which side the table kept.
proc c2rn_results {slowest} {
    set cell [char::cell c2rn_1]
    lassign [char::deck $cell $::corner $::slews $::loads c2rn_1.spice {A B RN Y VPWR VGND}] text plan
    set order {}
    set fall [lsearch -exact [lmap arc [dict get $cell arcs] {char::arc_name $arc}] {RN->Y fall}]
    foreach side [char::sides $cell [char::explore $cell] [lindex [dict get $cell arcs] $fall]] {
        lappend order [char::show $cell [dict get $side before]]
    }
    set measured {}
    dict for {tag entry} $plan {
        set values {charge -1e-15 charge.window 1e-9 standing -1e-12
                    input_charge 3e-15 input_charge.window 1e-9 input_standing 0}
        switch -- [dict get $entry kind] {
            arc {
                set y [dict get $entry move after Y]
                set point [expr {2 * [dict get $entry i] + [dict get $entry j]}]
                set delay [expr {(10 + $point) * 1e-12}]
                set transition 2e-11
                if {[dict get $entry arc] == $fall} {
                    set side [lsearch -exact $order [char::show $cell [dict get $entry move before]]]
                    set delay [expr {$delay + ($side + 1) * 1e-12}]
                    if {[lindex $slowest $point] == $side} {
                        set delay [expr {$delay + 5e-12}]
                    }
                    set transition [expr {(2 + $side) * 1e-11}]
                }
                dict set values delay $delay
                dict set values transition $transition
            }
            pin {
                set y [dict get $entry move after Y]
            }
            leak {
                set y [dict get $entry state before Y]
            }
        }
        dict set values final_y [expr {1.8 * $y}]
        dict set measured $tag $values
    }
    set data [char::results $cell $::corner $plan $measured $::slews $::loads]
    set arc [lindex [dict get $data arcs] $fall]
    return [list [dict get $arc delay] [dict get $arc transition]]
}

# Sides 0, 1, 2, 2 slowest: 15+1, 16+2, 17+3 and 18+3 ps.
test char-9.6 {RN to Y fall keeps the slowest of three side states, later sides slower} -body {
    c2rn_results {0 1 2 2}
} -result {{{0.016 0.018} {0.02 0.021}} {{0.02 0.03} {0.04 0.04}}}

# Sides 2, 1, 0, 0 slowest: 15+3, 16+2, 17+1 and 18+1 ps.
test char-9.7 {RN to Y fall keeps the slowest of three side states, earlier sides slower} -body {
    c2rn_results {2 1 0 0}
} -result {{{0.018 0.018} {0.018 0.019}} {{0.04 0.03} {0.02 0.02}}}

test char-9.8 {char.tcl's command line} -body {
    lmap words {
        {c2rn_1 tt_025C_1v80}
        {c2rn_1 tt_025C_1v80 -netlist c2rn_1.spice -build build/probe}
        {c2rn_1}
        {c2rn_1 tt_025C_1v80 -netlist}
        {c2rn_1 tt_025C_1v80 -netlist a.spice -netlist b.spice}
        {c2rn_1 tt_025C_1v80 -nokit a.spice}
        {c2rn_1 tt_025C_1v80 -netlist {}}
    } {
        list [catch {char::arguments $words} result] $result
    }
} -result {{0 {c2rn_1 tt_025C_1v80 {}}} {0 {c2rn_1 tt_025C_1v80 {-netlist c2rn_1.spice -build build/probe}}} {1 {usage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?}} {1 {usage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?}} {1 {usage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?}} {1 {usage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?}} {1 {usage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?}}}

test char-9.9 {char.tcl with a missing netlist fails before ngspice} -body {
    set build [file join $scratch missing_netlist]
    set missing [file join $scratch none.spice]
    set result [run_script c2rn_1 $corner -build $build -netlist $missing]
    list $result [file exists [file join $build run $corner c2rn_1 c2rn_1.sp]]
} -result [list "1\nchar.tcl: c2rn_1 tt_025C_1v80: no netlist [file join $scratch none.spice]" 0]

test char-9.10 {char.tcl with a bad option gives its usage} -body {
    run_script c2rn_1 $corner -netlist
} -result "2\nusage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?"

test char-9.11 {the provisional c2rn_1 netlist is wired by its own port order} -body {
    set build [file join $scratch c2rn_1_deck]
    set failed [catch {char::characterise c2rn_1 $corner -build $build -runner write_nothing \
        -slews $slews -loads $loads -netlist [file join $cases c2rn_1_provisional.spice]} message]
    set deck [file join $build run $corner c2rn_1 c2rn_1.sp]
    list $failed [string match "*no ngspice output*" $message] \
        [lsearch -inline -regexp [split [slurp $deck] \n] {^xdut }]
} -result {1 1 {xdut a b rn y vpwr vgnd c2rn_1}}

# ----------------------------------------------------------------------
# runs at a time
# ----------------------------------------------------------------------
source [file join $root char run.tcl]

proc with_jobs {value script} {
    set saved [array get ::env JOBS]
    if {$value eq "unset"} {
        unset -nocomplain ::env(JOBS)
    } else {
        set ::env(JOBS) $value
    }
    catch {uplevel 1 $script} result options
    unset -nocomplain ::env(JOBS)
    array set ::env $saved
    return -options $options $result
}

proc most_running {args} {
    if {$run::running > $::most} {
        set ::most $run::running
    }
}

# Stands in for extraction, which a cell drawn after its table entry
# cannot pass yet, and notes each cell asked for.
proc noted_netlist {cell} {
    lappend ::asked [dict get $cell name]
    return [file join $::scratch [dict get $cell name].spice]
}

# Runs the whole queue at tt with a stand-in for char.tcl that prints
# its cell and corner. Returns main's code, the most runs at a time and
# the runs started.
proc stub_queue {jobs} {
    set stub [file join $::scratch stub-char.tcl]
    set channel [open $stub w]
    puts $channel {puts "stub [lindex $argv 0] [lindex $argv 1]"}
    close $channel
    set saved $run::script
    set run::script $stub
    set run::running 0
    set run::failed {}
    set run::times {}
    set ::most 0
    set ::asked {}
    rename char::netlist char::netlist_saved
    interp alias {} char::netlist {} noted_netlist
    trace add variable run::running write most_running
    set failed [catch {with_jobs $jobs {run::main tt_025C_1v80}} result]
    trace remove variable run::running write most_running
    interp alias {} char::netlist {}
    rename char::netlist_saved char::netlist
    set run::script $saved
    if {$failed} {
        return [list error $result $::most]
    }
    return [list $result $::most [expr {[dict size $run::times] + [llength $run::failed]}]]
}

test char-7.1 {without JOBS the runs at a time are the cores} -body {
    with_jobs unset {expr {[run::limit] == [exec nproc]}}
} -result 1

test char-7.2 {JOBS=1 and JOBS=12 are taken as they are} -body {
    list [with_jobs 1 run::limit] [with_jobs 12 run::limit]
} -result {1 12}

test char-7.3 {JOBS=0 fails} -body {
    with_jobs 0 run::limit
} -returnCodes error -result {JOBS is '0', where a whole number of runs at a time, 1 or more, is needed}

test char-7.4 {a garbled or empty JOBS fails} -body {
    lmap value {2x -2 1.5 { 2} 08 {}} {
        list [catch {with_jobs $value run::limit} message] $message
    }
} -result {{1 {JOBS is '2x', where a whole number of runs at a time, 1 or more, is needed}} {1 {JOBS is '-2', where a whole number of runs at a time, 1 or more, is needed}} {1 {JOBS is '1.5', where a whole number of runs at a time, 1 or more, is needed}} {1 {JOBS is ' 2', where a whole number of runs at a time, 1 or more, is needed}} {1 {JOBS is '08', where a whole number of runs at a time, 1 or more, is needed}} {1 {JOBS is '', where a whole number of runs at a time, 1 or more, is needed}}}

test char-7.5 {JOBS=1 runs the cells one at a time} -body {
    stub_queue 1
} -result [list 0 1 [dict size $cells::table]]

test char-7.6 {JOBS=3 runs the cells three at a time} -body {
    stub_queue 3
} -result [list 0 3 [dict size $cells::table]]

test char-7.7 {a garbled JOBS stops the run before any cell starts} -body {
    stub_queue x
} -result {error {JOBS is 'x', where a whole number of runs at a time, 1 or more, is needed} 0}

test char-7.8 {every cell of the table is extracted once before the runs} -body {
    stub_queue 3
    list [lsort $::asked] [llength $::asked]
} -result [list [lsort [dict keys $cells::table]] [dict size $cells::table]]

# ----------------------------------------------------------------------
# kit cells
# ----------------------------------------------------------------------
# The deck of a kit cell, written before the stand-in ngspice prints
# nothing, ties the body pins to the supplies.
proc kit_deck {netlist} {
    set build [file join $::scratch kit]
    set name sky130_fd_sc_hd__inv_1
    set failed [catch {char::characterise $name $::corner -build $build -runner write_nothing \
        -slews $::slews -loads $::loads -netlist [file join $::cases $netlist]} message]
    set deck [file join $build run $::corner $name $name.sp]
    if {![file isfile $deck]} {
        return [list $failed $message]
    }
    return [lsearch -inline -regexp [split [slurp $deck] \n] {^xdut }]
}

test char-8.1 {a kit cell's body pins are tied to its supplies in the deck} -body {
    kit_deck kit_inv_1_ports.spice
} -result {xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1}

test char-8.2 {a kit netlist without a body pin fails} -body {
    kit_deck kit_inv_1_no_vpb.spice
} -match glob -result {1 {sky130_fd_sc_hd__inv_1 tt_025C_1v80: the ports of * (A VGND VNB VPWR Y) are not those of char/cells.tcl (A Y VPWR VGND VPB VNB)}}

test char-8.3 {a body pin tied to no supply of the cell fails} -setup {
    set saved $cells::kit
    dict set cells::kit sky130_fd_sc_hd__inv_1 bias {VPB VPWR VNB A}
} -body {
    char::cell sky130_fd_sc_hd__inv_1
} -cleanup {
    set cells::kit $saved
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 in char/cells.tcl ties its body pin VNB to A, which is no supply of the cell}

test char-8.4 {kit cells are extracted under the reference configuration} -body {
    list [dict get [char::cell sky130_fd_sc_hd__maj3_1] configuration] \
        [dict get [char::cell c2_1] configuration]
} -result {signoff/reference.toml signoff/cells.toml}

test char-8.5 {a name in neither table fails} -body {
    char::cell sky130_fd_sc_hd__nokit_1
} -returnCodes error -result {sky130_fd_sc_hd__nokit_1 is not in char/cells.tcl}

# run.tcl -kit queues the kit's cells alone, each with the reference
# data folder, and never the library's.
proc kit_queue {} {
    set stub [file join $::scratch stub-kit.tcl]
    set record [file join $::scratch kit-queue.txt]
    file delete $record
    set channel [open $stub w]
    puts $channel [list set record $record]
    puts $channel {set channel [open $record a]; puts $channel $argv; close $channel}
    close $channel
    set saved $run::script
    set run::script $stub
    set run::running 0
    set run::failed {}
    set run::times {}
    set failed [catch {with_jobs 2 {run::main {-kit tt_025C_1v80}}} result]
    set run::script $saved
    set run::build {}
    if {$failed} {
        return [list error $result]
    }
    return [lsort [split [string trim [slurp $record]] \n]]
}

test char-8.6 {run.tcl -kit runs the kit's cells into the reference folder} -body {
    kit_queue
} -result [lsort [lmap cell [dict keys $cells::kit] {
    list $cell tt_025C_1v80 -build [file join $root build reference char]
}]]

# ----------------------------------------------------------------------
# one thread a run
# ----------------------------------------------------------------------
test char-9.1 {every deck runs ngspice on one thread} -body {
    lassign [char::deck [char::cell inv_1] $::corner $::slews $::loads inv_1.spice {A Y VPWR VGND}] text plan
    regexp -line {^set num_threads=1$} $text
} -result 1

file delete -force $scratch
cleanupTests
