# ======================================================================
# char_lat_1.test    lat_1 states, searches, figures and model
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-char-lat-[pid]-[clock clicks]]
file mkdir $scratch

source [file join $root char char.tcl]

set corner   tt_025C_1v80
set netlist  [file join $root build netlist lat_1.spice]
set slews    {0.059 0.1317}
set loads    {0.009 0.0185}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc levels_of {cell sides} {
    lmap side $sides {
        list [char::show $cell [dict get $side before]] [dict get $side pass] [dict get $side fail]
    }
}

# ----------------------------------------------------------------------
# states and side states
# ----------------------------------------------------------------------
test char-lat-1.1 {lat_1 reaches six states, Q following D while G is high} -body {
    lsort [dict keys [char::explore [char::cell lat_1]]]
} -result {{D=0 G=0 Q=0} {D=0 G=0 Q=1} {D=0 G=1 Q=0} {D=1 G=0 Q=0} {D=1 G=0 Q=1} {D=1 G=1 Q=1}}

test char-lat-1.2 {each setup and hold starts with G high, and passes with the outputs of its own order} -body {
    set cell [char::cell lat_1]
    set states [char::explore $cell]
    lmap constraint [dict get $cell constraints] {
        list [char::constraint_name $constraint] [levels_of $cell [char::constraint_sides $cell $states $constraint]]
    }
} -result {{{D rise setup_falling against G fall} {{{D=0 G=1 Q=0} {Q 1} {Q 0}}}} {{D fall setup_falling against G fall} {{{D=1 G=1 Q=1} {Q 0} {Q 1}}}} {{D rise hold_falling against G fall} {{{D=0 G=1 Q=0} {Q 0} {Q 1}}}} {{D fall hold_falling against G fall} {{{D=1 G=1 Q=1} {Q 1} {Q 0}}}}}

test char-lat-1.3 {a high pulse of G writes from both states where D and Q differ} -body {
    set cell [char::cell lat_1]
    levels_of $cell [char::pulse_sides $cell [char::explore $cell] [lindex [dict get $cell pulses] 0]]
} -result {{{D=1 G=0 Q=0} {Q 1} {Q 0}} {{D=0 G=0 Q=1} {Q 0} {Q 1}}}

# A constraint against G rising finds no state, since G rising with
# the latch closed only opens it.
test char-lat-1.4 {a setup against G rising has no side state} -body {
    set cell [char::cell lat_1]
    char::constraint_sides $cell [char::explore $cell] {pin D related G type setup_rising edge rise}
} -returnCodes error -result {lat_1: no reachable state makes the constraint D rise setup_rising against G rise}

test char-lat-1.5 {a constraint of an unknown type fails} -setup {
    set saved $cells::table
    dict set cells::table lat_1 constraints {{pin D related G type setup_low edge rise}}
} -body {
    char::cell lat_1
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {lat_1 in char/cells.tcl has a constraint that names no two inputs, type or edge: pin D related G type setup_low edge rise}

test char-lat-1.6 {a pulse of an output fails} -setup {
    set saved $cells::table
    dict set cells::table lat_1 pulses {{pin Q level high}}
} -body {
    char::cell lat_1
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {lat_1 in char/cells.tcl has a pulse that names no input or level: pin Q level high}

test char-lat-1.7 {the search count must be a whole number} -setup {
    set saved $grid::search
    dict set grid::search steps 12.5
} -body {
    char::search_steps
} -cleanup {
    set grid::search $saved
} -returnCodes error -result {the search count '12.5' in char/grid.tcl is no whole number of steps}

# ----------------------------------------------------------------------
# the greatest of side states
# ----------------------------------------------------------------------
test char-lat-2.1 {the greatest value is kept in either order} -body {
    list [char::greatest {0.03 0.05}] [char::greatest {0.05 0.03}] \
        [char::greatest {-0.02 -0.01}] [char::greatest {-0.01 -0.02}]
} -result {0.05 0.05 -0.01 -0.01}

# ----------------------------------------------------------------------
# bisection replayed from made-up steps
# ----------------------------------------------------------------------
# Steps of a search of [low, high] in which every offset at or past the
# boundary passes, as ngspice would print them.
proc steps_to {low high boundary} {
    set steps [list [list $low [expr {$low >= $boundary}]] [list $high [expr {$high >= $boundary}]]]
    for {set n 0} {$n < [char::search_steps]} {incr n} {
        set middle [expr {($low + $high) / 2}]
        set passed [expr {$middle >= $boundary}]
        lappend steps [list $middle $passed]
        if {$passed} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $steps
}

test char-lat-3.1 {a setup boundary of 30 ps gives the first passing point, under 1.5 ps past it} -body {
    set value [char::bisection here -3e-9 3e-9 [steps_to -3e-9 3e-9 30e-12]]
    list [expr {$value >= 30e-12}] [expr {$value - 30e-12 < 6e-9 / 4096}] [format %.4g [expr {1e12 * 6e-9 / 4096}]]
} -result {1 1 1.465}

test char-lat-3.2 {a low end that already passes fails} -body {
    char::bisection here -3e-9 3e-9 [steps_to -3e-9 3e-9 -4e-9]
} -returnCodes error -result {here: the low end of the bracket, -3 ns, already passes}

test char-lat-3.3 {a high end that fails fails} -body {
    char::bisection here -3e-9 3e-9 [steps_to -3e-9 3e-9 4e-9]
} -returnCodes error -result {here: the high end of the bracket, 3 ns, fails}

# The tolerance on a tried offset is a tenth of the last step, 0.146 ps
# for the widest bracket.
proc shifted {steps n by} {
    lset steps $n 0 [expr {[lindex $steps $n 0] + $by}]
    return $steps
}

test char-lat-3.4 {an offset 0.16 ps from the middle fails} -body {
    char::bisection here -3e-9 3e-9 [shifted [steps_to -3e-9 3e-9 30e-12] 9 0.16e-12]
} -returnCodes error -result {here: ngspice tried 0.0235975 ns, where the bisection gives 0.0234375 ns}

test char-lat-3.5 {an offset 0.13 ps from the middle passes} -body {
    expr {[char::bisection here -3e-9 3e-9 [shifted [steps_to -3e-9 3e-9 30e-12] 9 0.13e-12]] > 0}
} -result 1

test char-lat-3.6 {a search short of its steps fails} -body {
    char::bisection here -3e-9 3e-9 [lrange [steps_to -3e-9 3e-9 30e-12] 0 0]
} -returnCodes error -result {here: the search has 1 steps}

# ----------------------------------------------------------------------
# made-up measures through the plan
# ----------------------------------------------------------------------
proc lat_plan {} {
    set cell [char::cell lat_1]
    lassign [char::deck $cell $::corner $::slews $::loads lat_1.spice {D G Q VPWR VGND}] text plan
    return [list $cell $text $plan]
}

# Boundaries (s) by search: constraint c at slew indices i and k is
# 10 ps (c + 1) + 1 ps (2 i + k); pulse sides give the widths listed.
proc boundary {widths entry} {
    if {[dict get $entry kind] eq "constraint"} {
        return [expr {(10 * ([dict get $entry constraint] + 1) + 2 * [dict get $entry i] + [dict get $entry k]) * 1e-12}]
    }
    return [lindex $widths [dict get $entry side]]
}

# Measures of every plan entry; searches follow steps_to on their own
# bracket, and adjust may change the values of any tag.
proc made_up {widths {adjust {}}} {
    lassign [lat_plan] cell text plan
    set measured {}
    set searches {}
    dict for {tag entry} $plan {
        set values {delay 1e-10 transition 2e-11 charge -1e-15 charge.window 1e-9 standing 0
                    input_charge 3e-15 input_charge.window 1e-9 input_standing 0}
        switch -- [dict get $entry kind] {
            arc - pin {
                dict set values final_q [expr {1.8 * [dict get $entry move after Q]}]
            }
            leak {
                dict set values final_q [expr {1.8 * [dict get $entry state before Q]}]
                dict set values standing -1e-10
            }
            constraint - pulse {
                set stem [lrange $tag 0 end-1]
                if {![dict exists $searches $stem]} {
                    if {[dict get $entry kind] eq "constraint"} {
                        set half [expr {([lindex $::slews [dict get $entry i]] + [lindex $::slews [dict get $entry k]])
                                        * 1e-9 / 0.6 / 2 + 0.5e-9}]
                        dict set searches $stem [steps_to [expr {-$half}] $half [boundary $widths $entry]]
                    } else {
                        dict set searches $stem [steps_to 0.0 [expr {0.059e-9 / 0.6 + 1e-9}] [boundary $widths $entry]]
                    }
                }
                lassign [lindex [dict get $searches $stem] [dict get $entry step]] offset passed
                set level [dict get $entry move [expr {$passed ? "pass" : "fail"}] Q]
                set values [dict create offset $offset final_q [expr {1.8 * $level}]]
                if {"Q" in [dict get $entry pushed]} {
                    dict set values late_q [expr {1.8 * $level}]
                }
                if {[dict get $entry step] == 1} {
                    dict set values delay_q 1.6e-10
                }
            }
        }
        if {$adjust ne ""} {
            set values [dict merge $values [{*}$adjust $tag $entry]]
        }
        dict set measured $tag $values
    }
    char::results $cell $::corner $plan $measured $::slews $::loads
}

proc within_step {value wanted} {
    expr {$value >= $wanted && $value - $wanted < 0.0003}
}

test char-lat-4.1 {each constraint table holds its boundaries to the step, rows by D's slew} -body {
    set data [made_up {40e-12 60e-12}]
    set found {}
    set c 0
    foreach constraint [dict get $data constraints] {
        set table [dict get $constraint table]
        lappend found [list [dict get $constraint type] [dict get $constraint edge] \
            [within_step [lindex $table 0 0] [expr {0.010 * ($c + 1)}]] \
            [within_step [lindex $table 0 1] [expr {0.010 * ($c + 1) + 0.001}]] \
            [within_step [lindex $table 1 0] [expr {0.010 * ($c + 1) + 0.002}]]]
        incr c
    }
    set found
} -result {{setup_falling rise 1 1 1} {setup_falling fall 1 1 1} {hold_falling rise 1 1 1} {hold_falling fall 1 1 1}}

test char-lat-4.2 {the wider pulse of the two side states is kept, the second wider} -body {
    set width [dict get [lindex [dict get [made_up {40e-12 60e-12}] pulses] 0] value]
    list [within_step $width 0.060] [expr {$width < 0.0601}]
} -result {1 1}

test char-lat-4.3 {the wider pulse of the two side states is kept, the first wider} -body {
    set width [dict get [lindex [dict get [made_up {60e-12 40e-12}] pulses] 0] value]
    list [within_step $width 0.060] [expr {$width < 0.0601}]
} -result {1 1}

# Q at the high end of the first setup (D rising, Q must end high):
# just over 90% of 1.80 V passes, just under fails.
proc high_end_q {volts tag entry} {
    if {$tag eq "constraint 0 0 0 0 1"} {
        return [list final_q $volts]
    }
    return {}
}

test char-lat-4.4 {Q at 1.621 V at the high end of the setup passes} -body {
    llength [dict get [made_up {40e-12 60e-12} {high_end_q 1.621}] constraints]
} -result 4

test char-lat-4.5 {Q at 1.619 V at the high end of the setup fails} -body {
    made_up {40e-12 60e-12} {high_end_q 1.619}
} -returnCodes error -result {lat_1 tt_025C_1v80: D rise setup_falling against G fall at slews 0.059 ns (D) and 0.059 ns (G), from D=0 G=1 Q=0, step 0: the high end of the bracket, 0.598333 ns, fails}

# The hold of D rising must leave Q low: just under 10% of 1.80 V passes.
proc hold_high_end_q {volts tag entry} {
    if {$tag eq "constraint 2 0 1 1 1"} {
        return [list final_q $volts]
    }
    return {}
}

test char-lat-4.6 {Q at 0.179 V at the high end of the hold passes} -body {
    llength [dict get [made_up {40e-12 60e-12} {hold_high_end_q 0.179}] constraints]
} -result 4

test char-lat-4.7 {Q at 0.181 V at the high end of the hold fails} -body {
    made_up {40e-12 60e-12} {hold_high_end_q 0.181}
} -returnCodes error -result {lat_1 tt_025C_1v80: D rise hold_falling against G fall at slews 0.1317 ns (D) and 0.1317 ns (G), from D=0 G=1 Q=0, step 0: the high end of the bracket, 0.7195 ns, fails}

# Q at its late time, the passing end's delay and a tenth of it after
# the edge, must be past 50% of 1.80 V: above for a rising Q, below
# for a falling one. Hold has no late time.
proc late_q {volts wanted tag entry} {
    if {$tag eq $wanted} {
        return [list late_q $volts]
    }
    return {}
}

test char-lat-4.8 {Q rising at 0.901 V at its late time passes the setup's high end} -body {
    llength [dict get [made_up {40e-12 60e-12} {late_q 0.901 {constraint 0 0 0 0 1}}] constraints]
} -result 4

test char-lat-4.9 {Q rising at 0.899 V at its late time fails the setup's high end} -body {
    made_up {40e-12 60e-12} {late_q 0.899 {constraint 0 0 0 0 1}}
} -returnCodes error -result {lat_1 tt_025C_1v80: D rise setup_falling against G fall at slews 0.059 ns (D) and 0.059 ns (G), from D=0 G=1 Q=0, step 0: the high end of the bracket, 0.598333 ns, fails}

test char-lat-4.10 {Q falling at 0.899 V at its late time passes the setup's high end} -body {
    llength [dict get [made_up {40e-12 60e-12} {late_q 0.899 {constraint 1 0 0 0 1}}] constraints]
} -result 4

test char-lat-4.11 {Q falling at 0.901 V at its late time fails the setup's high end} -body {
    made_up {40e-12 60e-12} {late_q 0.901 {constraint 1 0 0 0 1}}
} -returnCodes error -result {lat_1 tt_025C_1v80: D fall setup_falling against G fall at slews 0.059 ns (D) and 0.059 ns (G), from D=1 G=1 Q=1, step 0: the high end of the bracket, 0.598333 ns, fails}

test char-lat-4.12 {a late Q at the pulse's high end fails it} -body {
    made_up {40e-12 60e-12} {late_q 0.0 {pulse 0 0 1}}
} -returnCodes error -result {lat_1 tt_025C_1v80: the G high pulse from D=1 G=0 Q=0, step 0: the high end of the bracket, 1.09833 ns, fails}

# A late time from a delay of zero or less would judge Q before D moved.
proc delay_q {seconds wanted tag entry} {
    if {$tag eq $wanted} {
        return [list delay_q $seconds]
    }
    return {}
}

test char-lat-4.13 {a passing end whose delay is zero fails} -body {
    made_up {40e-12 60e-12} {delay_q 0.0 {constraint 1 0 1 0 1}}
} -returnCodes error -result {lat_1 tt_025C_1v80: D fall setup_falling against G fall at slews 0.1317 ns (D) and 0.059 ns (G), from D=1 G=1 Q=1, step 0: Q's delay at the passing end, 0 ns, is not positive}

test char-lat-4.14 {a passing end whose delay is 1 fs passes} -body {
    llength [dict get [made_up {40e-12 60e-12} {delay_q 1e-15 {constraint 1 0 1 0 1}}] constraints]
} -result 4

# ----------------------------------------------------------------------
# lat_1 at tt on the schematic netlist, and the separate deck
# ----------------------------------------------------------------------
# The grid is 2 x 2 with the reference point first. The separate
# decks run in the background, beside a copy of the same netlist.
proc hand_figures {pipe names} {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        error "the separate deck failed: $message\n$text"
    }
    set figures {}
    foreach name $names {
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
set hand_failed 1
set hand "no schematic netlist $netlist; make netlists writes it"
if {[file isfile $netlist]} {
    file copy $netlist [file join $hand_folder lat_1.spice]
    set hand_pipe [open |[list sh -c "cd '$hand_folder' && exec ngspice -b '[file join $cases char_lat_1_setup.sp]'" 2>@1] r]
    set pulse_pipe [open |[list sh -c "cd '$hand_folder' && exec ngspice -b '[file join $cases char_lat_1_pulse.sp]'" 2>@1] r]
}
set build [file join $scratch lat_1]
set failed [catch {char::characterise lat_1 $corner -build $build -netlist $netlist \
                       -slews $slews -loads $loads} message]
if {[file isfile $netlist]} {
    set hand_failed [catch {
        set hand [dict merge [hand_figures $hand_pipe {setup_rise setup_fall}] \
                      [hand_figures $pulse_pipe pulse_rise]]
    } message_hand]
    if {$hand_failed} {
        set hand $message_hand
    }
}
set data_path [file join $build $corner lat_1.tcl]
set log [file join $build run $corner lat_1 lat_1.log]

proc ready {} {
    if {$::failed} {
        error $::message
    }
    if {$::hand_failed} {
        error $::hand
    }
}

proc constraint {type edge} {
    foreach constraint [dict get [slurp $::data_path] constraints] {
        if {[dict get $constraint type] eq $type && [dict get $constraint edge] eq $edge} {
            return [dict get $constraint table]
        }
    }
    error "no constraint $type $edge"
}

# 5% or 2 ps, the larger. The two D edges differ by about a factor of
# two here, so a swapped edge or a doubled value lies outside.
proc near {value hand} {
    expr {abs($value - $hand) <= max(0.002, 0.05 * abs($hand))}
}

test char-lat-5.1 {lat_1 gives four arcs, four 2 x 2 constraints, a pulse and six leakage states} -body {
    ready
    set data [slurp $data_path]
    list [llength [dict get $data arcs]] \
        [lmap constraint [dict get $data constraints] {
            list [llength [dict get $constraint table]] [llength [lindex [dict get $constraint table] 0]]
        }] \
        [llength [dict get $data pulses]] [llength [dict get $data leakage]] [dict keys [dict get $data pins]]
} -result {4 {{2 2} {2 2} {2 2} {2 2}} 1 6 {D G Q}}

test char-lat-5.2 {setup of both D edges at the reference point are within 5% or 2 ps of the separate deck} -body {
    ready
    list [near [lindex [constraint setup_falling rise] 0 0] [dict get $hand setup_rise]] \
        [near [lindex [constraint setup_falling fall] 0 0] [dict get $hand setup_fall]]
} -result {1 1}

test char-lat-5.3 {neither setup is the other edge's or twice the deck's} -body {
    ready
    list [near [lindex [constraint setup_falling rise] 0 0] [dict get $hand setup_fall]] \
        [near [lindex [constraint setup_falling fall] 0 0] [dict get $hand setup_rise]] \
        [near [lindex [constraint setup_falling rise] 0 0] [expr {2 * [dict get $hand setup_rise]}]]
} -result {0 0 0}

# signoff does not simulate pulse widths, so this deck is the only
# check of the figure. The deck writes Q high only, and the
# characteriser keeps the wider of both sides.
test char-lat-5.5 {G's high pulse is within 5% or 2 ps of the separate deck, and not half or twice it} -body {
    ready
    set width [dict get [lindex [dict get [slurp $data_path] pulses] 0] value]
    list [near $width [dict get $hand pulse_rise]] [near $width [expr {2 * [dict get $hand pulse_rise]}]] \
        [near $width [expr {[dict get $hand pulse_rise] / 2}]]
} -result {1 0 0}

# Setup waits for Q's push-out and hold only for the capture, so for
# each D edge the hold lies more than two search steps (0.29 ps each on
# this grid's widest bracket) before the setup, at every point.
test char-lat-5.4 {setup and hold of each D edge leave a window of over two steps} -body {
    ready
    lmap edge {rise fall} {
        set setup [constraint setup_falling $edge]
        set hold [constraint hold_falling $edge]
        set sums {}
        foreach setup_row $setup hold_row $hold {
            foreach s $setup_row h $hold_row {
                lappend sums [expr {$s + $h > 0.0006}]
            }
        }
        lsort -unique $sums
    }
} -result {1 1}

# ----------------------------------------------------------------------
# ngspice output of the run above, missing, cut short or garbled
# ----------------------------------------------------------------------
proc write_log {text folder deck log} {
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
}

proc write_nothing {folder deck log} {}

proc rerun {case runner} {
    set build [file join $::scratch $case]
    set failed [catch {char::characterise lat_1 $::corner -build $build -netlist $::netlist \
                           -slews $::slews -loads $::loads -runner $runner} message]
    list $failed $message [file exists [file join $build $::corner lat_1.tcl]]
}

# The first line named after a tag, changed by map.
proc garble_after {text tag name map} {
    set start [string first "$tag\n" $text]
    if {$start < 0} {
        error "no $tag in the output"
    }
    if {![regexp -indices -start $start -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
        error "no $name after $tag"
    }
    string replace $text {*}$value [string map $map [string range $text {*}$value]]
}

test char-lat-6.1 {the run's own output read again gives the same data} -body {
    ready
    rerun again [list write_log [slurp $log]]
    expr {[slurp [file join $scratch again $corner lat_1.tcl]] eq [slurp $data_path]}
} -result 1

test char-lat-6.2 {a missing output fails} -body {
    ready
    lassign [rerun missing write_nothing] code text left
    list $code [string match "lat_1 tt_025C_1v80: no ngspice output (*lat_1.log is missing)" $text] $left
} -result {1 1 0}

test char-lat-6.3 {an output cut inside the hold of D falling fails, naming the step} -body {
    ready
    set output [slurp $log]
    set cut [string range $output 0 [string first "@constraint 3 0 1 0 5\n" $output]-1]
    lassign [rerun cut [list write_log $cut]] code text left
    list $code [string match "lat_1 tt_025C_1v80: the ngspice output ends before D fall hold_falling against G fall at slews 0.1317 ns (D) and 0.059 ns (G), from D=1 G=1 Q=1, step 5 (log *)" $text] $left
} -result {1 1 0}

test char-lat-6.4 {a garbled offset of the setup of D rising fails} -body {
    ready
    set garbled [garble_after [slurp $log] "@constraint 0 0 0 1 7" offset {e- e# E- E#}]
    lassign [rerun garbled [list write_log $garbled]] code text left
    list $code [string match "lat_1 tt_025C_1v80: .meas offset gave '*\[eE\]#*', which is no number, at D rise setup_falling against G fall at slews 0.059 ns (D) and 0.1317 ns (G), from D=0 G=1 Q=0, step 7 (log *)" $text] $left
} -result {1 1 0}

test char-lat-6.5 {Q's final level missing from a pulse step fails} -body {
    ready
    set output [slurp $log]
    set start [string first "@pulse 0 1 4\n" $output]
    regexp -indices -start $start -line {^final_q\s+=\s+\S+[^\n]*\n} $output line
    lassign [rerun no_final [list write_log [string replace $output {*}$line ""]]] code text left
    list $code [string match "lat_1 tt_025C_1v80: ngspice printed no .meas final_q at the G high pulse from D=0 G=0 Q=1, step 4 (log *)" $text] $left
} -result {1 1 0}

test char-lat-6.7 {a delay missing from the passing end of the setup of D rising fails} -body {
    ready
    set output [slurp $log]
    set start [string first "@constraint 0 0 1 1 1\n" $output]
    regexp -indices -start $start -line {^delay_q\s+=\s+\S+[^\n]*\n} $output line
    lassign [rerun no_delay [list write_log [string replace $output {*}$line ""]]] code text left
    list $code [string match "lat_1 tt_025C_1v80: ngspice printed no .meas delay_q at D rise setup_falling against G fall at slews 0.1317 ns (D) and 0.1317 ns (G), from D=0 G=1 Q=0, step 1 (log *)" $text] $left
} -result {1 1 0}

test char-lat-6.8 {a late level that ngspice could not measure in a pulse step fails} -body {
    ready
    set output [slurp $log]
    set start [string first "@pulse 0 0 3\n" $output]
    regexp -indices -start $start -line {^late_q\s+=\s+\S+[^\n]*$} $output line
    set unmeasured [string replace $output {*}$line " meas tran late_q find v(q) at=4e-09 failed!"]
    lassign [rerun late_failed [list write_log $unmeasured]] code text left
    list $code [string match "lat_1 tt_025C_1v80: .meas late_q failed at the G high pulse from D=1 G=0 Q=0, step 3 (log *)" $text] $left
} -result {1 1 0}

# A step whose Q went the other way, as if ngspice had judged it wrongly,
# moves the bracket that every later step shows. Q's final and late
# levels are both turned over.
proc flip_q {text tag name} {
    set start [string first "$tag\n" $text]
    regexp -indices -start $start -line "^$name\\s+=\\s+(\\S+)" $text -> value
    set volts [string range $text {*}$value]
    string replace $text {*}$value [expr {$volts > 0.9 ? "0.0" : "1.8"}]
}

test char-lat-6.6 {a step whose outcome disagrees with the next offset fails} -body {
    ready
    set flipped [flip_q [flip_q [slurp $log] "@constraint 1 0 0 0 2" final_q] "@constraint 1 0 0 0 2" late_q]
    lassign [rerun flipped [list write_log $flipped]] code text left
    list $code [string match "lat_1 tt_025C_1v80: D fall setup_falling against G fall at slews 0.059 ns (D) and 0.059 ns (G), from D=1 G=1 Q=1, step 0: ngspice tried * ns, where the bisection gives * ns" $text] $left
} -result {1 1 0}

# ----------------------------------------------------------------------
# functional model
# ----------------------------------------------------------------------
proc run_command {command} {
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [string trimright "$code\n$output" \n]
}

# Runs the steps, each a line of a Verilog initial block, against the
# functional model, and gives Q after each.
proc model_steps {case steps} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set bench [file join $folder bench.v]
    set channel [open $bench w]
    puts $channel "`timescale 1ns / 1ps"
    puts $channel "module bench;"
    puts $channel "    reg  d = 1'b0, g = 1'b0;"
    puts $channel "    wire q;"
    puts $channel "    lat_1 latch (.D(d), .G(g), .Q(q));"
    puts $channel "    initial begin"
    foreach step $steps {
        puts $channel "        #1 $step"
        puts $channel "        #1 \$display(\"%b\", q);"
    }
    puts $channel "        \$finish;"
    puts $channel "    end"
    puts $channel "endmodule"
    close $channel
    set result [run_command [list iverilog -g2012 -o $folder/bench.vvp $bench \
                                 [file join $::root cells lat_1 lat_1.v]]]
    if {$result ne "0"} {
        error "iverilog: $result"
    }
    lsearch -all -inline -regexp [lrange [split [run_command [list vvp -n $folder/bench.vvp]] \n] 1 end] {^[01xz]$}
}

test char-lat-7.1 {Q follows D while G is high and holds while G is low} -body {
    model_steps transparent {
        {d = 1'b1;} {g = 1'b1;} {d = 1'b0;} {d = 1'b1;} {g = 1'b0;} {d = 1'b0;} {g = 1'b1;}
    }
} -result {0 1 0 1 1 1 0}

test char-lat-7.2 {an unknown G gives x only where D and Q differ} -body {
    model_steps unknown {
        {g = 1'bx;} {d = 1'b1;} {d = 1'b0;} {g = 1'b1;} {g = 1'bz;} {d = 1'b1;} {g = 1'b0;}
    }
} -result {0 x x 0 0 x x}

test char-lat-7.3 {an unknown D passes while G is high and is held after it falls} -body {
    model_steps unknown_data {
        {g = 1'b1;} {d = 1'bx;} {g = 1'b0;} {d = 1'b1;} {g = 1'b1;}
    }
} -result {0 x x x 1}

file delete -force $scratch
cleanupTests
