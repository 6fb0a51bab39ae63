# ======================================================================
# char_mutex_1.test    mutex_1 states, figures and model
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-char-mutex-[pid]-[clock clicks]]
file mkdir $scratch

source [file join $root char char.tcl]

set corner   tt_025C_1v80
set netlist  [file join $root build netlist mutex_1.spice]
set slews    {0.059 0.1317}
set loads    {0.009 0.0185}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sides_of {cell states} {
    lmap arc [dict get $cell arcs] {
        list [char::arc_name $arc] [lmap side [char::sides $cell $states $arc] {
            char::show $cell [dict get $side before]
        }]
    }
}

# ----------------------------------------------------------------------
# states and side states
# ----------------------------------------------------------------------
test char-mutex-1.1 {mutex_1 reaches five states and never both requests high with no grant} -body {
    set cell [char::cell mutex_1]
    lsort [dict keys [char::explore $cell]]
} -result {{R1=0 R2=0 G1=0 G2=0} {R1=0 R2=1 G1=0 G2=1} {R1=1 R2=0 G1=1 G2=0} {R1=1 R2=1 G1=0 G2=1} {R1=1 R2=1 G1=1 G2=0}}

test char-mutex-1.2 {every path to a state moves one request at a time} -body {
    set cell [char::cell mutex_1]
    set steps {}
    dict for {key state} [char::explore $cell] {
        set path [dict get $state path]
        for {set m 1} {$m < [llength $path]} {incr m} {
            set moved 0
            foreach pin {R1 R2} {
                incr moved [expr {[dict get [lindex $path $m] $pin] != [dict get [lindex $path $m-1] $pin]}]
            }
            lappend steps $moved
        }
    }
    lsort -unique $steps
} -result 1

test char-mutex-1.3 {each arc starts from one state, the hand-overs from the other grant held} -body {
    set cell [char::cell mutex_1]
    sides_of $cell [char::explore $cell]
} -result {{{R1->G1 rise when !R2} {{R1=0 R2=0 G1=0 G2=0}}} {{R1->G1 fall when !R2} {{R1=1 R2=0 G1=1 G2=0}}} {{R1->G1 fall when R2} {{R1=1 R2=1 G1=1 G2=0}}} {{R1->G2 rise when R2} {{R1=1 R2=1 G1=1 G2=0}}} {{R2->G2 rise when !R1} {{R1=0 R2=0 G1=0 G2=0}}} {{R2->G2 fall when !R1} {{R1=0 R2=1 G1=0 G2=1}}} {{R2->G2 fall when R1} {{R1=1 R2=1 G1=0 G2=1}}} {{R2->G1 rise when R1} {{R1=1 R2=1 G1=0 G2=1}}}}

test char-mutex-1.4 {the hand-over lowers one grant and raises the other in one move} -body {
    set cell [char::cell mutex_1]
    set arc [lindex [dict get $cell arcs] 3]
    set move [lindex [char::sides $cell [char::explore $cell] $arc] 0]
    char::show $cell [dict get $move after]
} -result {R1=0 R2=1 G1=0 G2=1}

test char-mutex-1.5 {each of the five leakage entries is one reachable state} -body {
    set cell [char::cell mutex_1]
    lmap state [char::leakage_states $cell [char::explore $cell]] {
        list [dict get $state when] [char::show $cell [dict get $state before]]
    }
} -result {{!R1&!R2&!G1&!G2 {R1=0 R2=0 G1=0 G2=0}} {R1&!R2&G1&!G2 {R1=1 R2=0 G1=1 G2=0}} {!R1&R2&!G1&G2 {R1=0 R2=1 G1=0 G2=1}} {R1&R2&G1&!G2 {R1=1 R2=1 G1=1 G2=0}} {R1&R2&!G1&G2 {R1=1 R2=1 G1=0 G2=1}}}

test char-mutex-1.6 {a table without the state where G2 holds against R1 fails} -setup {
    set saved $cells::table
    dict set cells::table mutex_1 leakage [lrange [dict get $cells::table mutex_1 leakage] 0 3]
} -body {
    set cell [char::cell mutex_1]
    char::leakage_states $cell [char::explore $cell]
} -cleanup {
    set cells::table $saved
} -returnCodes error -result {mutex_1: the reachable state R1=1 R2=1 G1=0 G2=1 has no leakage entry}

# ----------------------------------------------------------------------
# deck and made-up measures
# ----------------------------------------------------------------------
proc mutex_plan {} {
    set cell [char::cell mutex_1]
    lassign [char::deck $cell $::corner $::slews $::loads mutex_1.spice {R1 R2 G1 G2 VPWR VGND}] text plan
    return [list $cell $text $plan]
}

# The grant on which each arc's loop sets the load and measures delay
# and transition, in the order of the arcs.
test char-mutex-2.1 {each arc is loaded and measured on its own grant} -body {
    lassign [mutex_plan] cell text
    set found {}
    foreach {section name} [regexp -all -inline {\n\* (R[12]->G[12] \w+ when \S+), from[^\n]*\n(?:[^\n]+\n)+} $text] {
        regexp {alter cload_(g[12]) = \$&load} $section -> loaded
        regexp {meas tran delay trig v\((r[12])\) [^\n]* targ v\((g[12])\)} $section -> from to
        regexp {meas tran transition trig v\((g[12])\)[^\n]* targ v\((g[12])\)} $section -> first second
        lappend found [list $name $loaded $from $to $first $second]
    }
    set found
} -result {{{R1->G1 rise when !R2} g1 r1 g1 g1 g1} {{R1->G1 fall when !R2} g1 r1 g1 g1 g1} {{R1->G1 fall when R2} g1 r1 g1 g1 g1} {{R1->G2 rise when R2} g2 r1 g2 g2 g2} {{R2->G2 rise when !R1} g2 r2 g2 g2 g2} {{R2->G2 fall when !R1} g2 r2 g2 g2 g2} {{R2->G2 fall when R1} g2 r2 g2 g2 g2} {{R2->G1 rise when R1} g1 r2 g1 g1 g1}}

# Made-up measures of every plan entry. delay gives the delay (s) of an
# arc entry by arc, grid point and its start, other measures are the
# defaults below or those that adjust gives for the entry.
proc made_up {delay {adjust {}}} {
    lassign [mutex_plan] cell text plan
    set measured {}
    dict for {tag entry} $plan {
        set values {charge -1e-15 charge.window 1e-9 standing 0
                    input_charge 3e-15 input_charge.window 1e-9 input_standing 0
                    transition 2e-11}
        switch -- [dict get $entry kind] {
            arc {
                set after [dict get $entry move after]
                dict set values delay [{*}$delay $entry]
            }
            pin {
                set after [dict get $entry move after]
            }
            leak {
                set after [dict get $entry state before]
                dict set values standing -1e-9
            }
        }
        foreach output {G1 G2} {
            dict set values final_[string tolower $output] [expr {1.8 * [dict get $after $output]}]
        }
        if {$adjust ne ""} {
            set values [dict merge $values [{*}$adjust $entry]]
        }
        dict set measured $tag $values
    }
    char::results $cell $::corner $plan $measured $::slews $::loads
}

# 10 ps plus 1 ps for each arc index and grid point (2 i + j), and 50 ps
# more for the arc given.
proc arc_delays {slow entry} {
    set point [expr {2 * [dict get $entry i] + [dict get $entry j]}]
    set delay [expr {(10 + [dict get $entry arc] + $point) * 1e-12}]
    if {[dict get $entry arc] == $slow} {
        set delay [expr {$delay + 50e-12}]
    }
    return $delay
}

proc arc_tables {data} {
    lmap arc [dict get $data arcs] {
        list [dict get $arc related] [dict get $arc pin] [dict get $arc edge] [dict get $arc delay]
    }
}

test char-mutex-2.2 {the hand-over to G2 keeps its own table beside R1 to G1, G2 slower} -body {
    lrange [arc_tables [made_up {arc_delays 3}]] 0 3
} -result {{R1 G1 rise {{0.01 0.011} {0.012 0.013}}} {R1 G1 fall {{0.011 0.012} {0.013 0.014}}} {R1 G1 fall {{0.012 0.013} {0.014 0.015}}} {R1 G2 rise {{0.063 0.064} {0.065 0.066}}}}

test char-mutex-2.3 {the same with R1 to G1 rise slower} -body {
    lrange [arc_tables [made_up {arc_delays 0}]] 0 3
} -result {{R1 G1 rise {{0.06 0.061} {0.062 0.063}}} {R1 G1 fall {{0.011 0.012} {0.013 0.014}}} {R1 G1 fall {{0.012 0.013} {0.014 0.015}}} {R1 G2 rise {{0.013 0.014} {0.015 0.016}}}}

# Supply charge of the arcs by load, the same at every slew, 1 fC a
# point more at the heavier load.
proc arc_charges {entry} {
    if {[dict get $entry kind] ne "arc"} {
        return {}
    }
    return [list charge [expr {-(4 + [dict get $entry j]) * 1e-14}]]
}

# At 1.8 V the supply gives 1.8 V times the charge: 72 fJ at 9 fF and
# 90 fJ at 18.5 fF. A rising output takes off C V^2 of its load, 3.24
# V^2 times 9 fF (29.16 fJ) or 18.5 fF (59.94 fJ). The arc's own grant
# takes the grid load and the other grant the reference load of 9 fF.
#   R1 to G1 rise:          72 - 29.16 = 42.84 fJ,  90 - 59.94 = 30.06 fJ
#   R1 to G1 fall, !R2:     72 and 90 fJ, no grant rises
#   R1 to G1 fall, R2:      G2 rises at 9 fF, 42.84 and 60.84 fJ
#   R1 to G2 rise, R2:      G2 rises at the grid load, 42.84 and 30.06 fJ
test char-mutex-2.4 {energy less the load of every grant that rises, the other grant at the reference load} -body {
    set data [made_up {arc_delays -1} arc_charges]
    lmap arc [lrange [dict get $data arcs] 0 3] {lindex [dict get $arc energy] 0}
} -result {{0.04284 0.03006} {0.072 0.09} {0.04284 0.06084} {0.04284 0.03006}}

# G2 must end high after the hand-over, and within 10% of a rail.
proc hand_over_g2 {volts entry} {
    if {[dict get $entry kind] eq "arc" && [dict get $entry arc] == 3} {
        return [list final_g2 $volts]
    }
    return {}
}

test char-mutex-2.5 {G2 just under 90% of 1.80 V after the hand-over fails} -body {
    made_up {arc_delays -1} {hand_over_g2 1.619}
} -returnCodes error -result {mutex_1 tt_025C_1v80: G2 ends at 1.619 V after R1->G2 rise when R2 at slew 0.059 ns, load 0.009 pF, from R1=1 R2=1 G1=1 G2=0, where the function gives 1}

test char-mutex-2.6 {G2 just over 90% of 1.80 V after the hand-over passes} -body {
    dict get [lindex [dict get [made_up {arc_delays -1} {hand_over_g2 1.621}] arcs] 3] pin
} -result G2

# G2 must stay low while R1 holds G1 and R2 rises, in leakage state 3.
proc held_g2 {volts entry} {
    if {[dict get $entry kind] eq "leak" && [dict get $entry state when] eq "R1&R2&G1&!G2"} {
        return [list final_g2 $volts]
    }
    return {}
}

test char-mutex-2.7 {G2 just over 10% of 1.80 V while G1 is held fails} -body {
    made_up {arc_delays -1} {held_g2 0.181}
} -returnCodes error -result {mutex_1 tt_025C_1v80: G2 ends at 0.181 V after the leakage state R1=1 R2=1 G1=1 G2=0, where the function gives 0}

test char-mutex-2.8 {G2 just under 10% of 1.80 V while G1 is held passes} -body {
    llength [dict get [made_up {arc_delays -1} {held_g2 0.179}] leakage]
} -result 5

# ----------------------------------------------------------------------
# mutex_1 at tt on the schematic netlist, and the separate deck
# ----------------------------------------------------------------------
# The grid is 2 x 2 with the reference point as its first point, so the
# tables are read there with no interpolation. The separate deck
# runs in the background, beside a copy of the same netlist, while the
# characteriser runs.
proc hand_figures {pipe} {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        error "the separate deck failed: $message\n$text"
    }
    set figures {}
    foreach name {rise_delay rise_slew fall_delay fall_slew handover_delay handover_slew held_fall_delay} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![char::real $value]} {
            error "the separate deck gave no $name:\n$text"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    foreach name {g2_waits g2_granted} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![char::real $value]} {
            error "the separate deck gave no $name:\n$text"
        }
        dict set figures $name $value
    }
    return $figures
}

set ::env(OMP_NUM_THREADS) 1
set hand_folder [file join $scratch hand]
file mkdir $hand_folder
set hand_failed 0
if {[file isfile $netlist]} {
    file copy $netlist [file join $hand_folder mutex_1.spice]
    set hand_pipe [open |[list sh -c "cd '$hand_folder' && exec ngspice -b '[file join $cases char_mutex_1_grant.sp]'" 2>@1] r]
    set hand_failed [catch {hand_figures $hand_pipe} hand]
}
set build [file join $scratch mutex_1]
set failed [catch {char::characterise mutex_1 $corner -build $build -netlist $netlist \
                       -slews $slews -loads $loads} message]
if {![file isfile $netlist]} {
    set hand_failed 1
    set hand "no schematic netlist $netlist; make netlists writes it"
}
set data_path [file join $build $corner mutex_1.tcl]
set log [file join $build run $corner mutex_1 mutex_1.log]

proc ready {} {
    if {$::failed} {
        error $::message
    }
    if {$::hand_failed} {
        error $::hand
    }
}

proc arc {related pin edge when} {
    foreach arc [dict get [slurp $::data_path] arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc pin] eq $pin
            && [dict get $arc edge] eq $edge && [dict get $arc when] eq $when} {
            return $arc
        }
    }
    error "no arc $related to $pin $edge when $when"
}

proc first {arc key} {
    lindex [dict get $arc $key] 0 0
}

proc within {value hand} {
    expr {abs($value - $hand) <= 0.02 * abs($hand)}
}

test char-mutex-3.1 {mutex_1 gives eight full tables, five leakage states and two requests} -body {
    ready
    set data [slurp $data_path]
    set shapes {}
    foreach arc [dict get $data arcs] {
        foreach key {delay transition energy} {
            lappend shapes [llength [dict get $arc $key]] [llength [lindex [dict get $arc $key] 0]]
        }
    }
    list [llength [dict get $data arcs]] [lsort -unique $shapes] [llength [dict get $data leakage]] \
        [dict keys [dict get $data pins]] [dict keys [dict get $data input_energy]]
} -result {8 2 5 {R1 R2 G1 G2} {R1 R2}}

test char-mutex-3.2 {R1 to G1 rise and fall with R2 low are within 2% of the separate deck} -body {
    ready
    set rise [arc R1 G1 rise !R2]
    set fall [arc R1 G1 fall !R2]
    list [within [first $rise delay] [dict get $hand rise_delay]] \
        [within [first $rise transition] [dict get $hand rise_slew]] \
        [within [first $fall delay] [dict get $hand fall_delay]] \
        [within [first $fall transition] [dict get $hand fall_slew]]
} -result {1 1 1 1}

test char-mutex-3.3 {the hand-over to G2 and G1's fall beside it are within 2% of the separate deck} -body {
    ready
    set handover [arc R1 G2 rise R2]
    set held [arc R1 G1 fall R2]
    list [within [first $handover delay] [dict get $hand handover_delay]] \
        [within [first $handover transition] [dict get $hand handover_slew]] \
        [within [first $held delay] [dict get $hand held_fall_delay]]
} -result {1 1 1}

# In the separate deck the hand-over is about 15% slower than R1 to
# G1 fall and 44% slower than R1 to G1 rise, so a swapped edge or grant
# lies outside 2%.
test char-mutex-3.4 {the hand-over is not G1's fall, and R1's rise is not its fall} -body {
    ready
    list [within [first [arc R1 G2 rise R2] delay] [dict get $hand held_fall_delay]] \
        [within [first [arc R1 G2 rise R2] delay] [dict get $hand rise_delay]] \
        [within [first [arc R1 G1 rise !R2] delay] [dict get $hand fall_delay]] \
        [within [first [arc R1 G1 fall !R2] delay] [dict get $hand rise_delay]]
} -result {0 0 0 0}

test char-mutex-3.5 {the deck held G2 low while R2 waited and raised it at the hand-over} -body {
    ready
    list [expr {[dict get $hand g2_waits] < 0.09}] [expr {[dict get $hand g2_granted] > 1.71}]
} -result {1 1}

# The schematic is drawn as two mirrored halves, so each arc of R2 gives
# the figures of its mirror arc of R1.
test char-mutex-3.6 {the arcs of R2 mirror those of R1 within 2%} -body {
    ready
    lmap {one two} {
        {R1 G1 rise !R2} {R2 G2 rise !R1}
        {R1 G1 fall !R2} {R2 G2 fall !R1}
        {R1 G1 fall R2}  {R2 G2 fall R1}
        {R1 G2 rise R2}  {R2 G1 rise R1}
    } {
        within [first [arc {*}$two] delay] [first [arc {*}$one] delay]
    }
} -result {1 1 1 1}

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
    set failed [catch {char::characterise mutex_1 $::corner -build $build -netlist $::netlist \
                           -slews $::slews -loads $::loads -runner $runner} message]
    list $failed $message [file exists [file join $build $::corner mutex_1.tcl]]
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

test char-mutex-4.1 {the run's own output read again gives the same data} -body {
    ready
    rerun again [list write_log [slurp $log]]
    expr {[slurp [file join $scratch again $corner mutex_1.tcl]] eq [slurp $data_path]}
} -result 1

test char-mutex-4.2 {a missing output fails} -body {
    ready
    lassign [rerun missing write_nothing] code text left
    list $code [string match "mutex_1 tt_025C_1v80: no ngspice output (*mutex_1.log is missing)" $text] $left
} -result {1 1 0}

test char-mutex-4.3 {an output cut before the hand-over to G2 fails, naming the arc} -body {
    ready
    set output [slurp $log]
    set cut [string range $output 0 [string first "@arc 3 0 0 0\n" $output]-1]
    lassign [rerun cut [list write_log $cut]] code text left
    list $code [string match "mutex_1 tt_025C_1v80: the ngspice output ends before R1->G2 rise when R2 at slew 0.059 ns, load 0.009 pF, from R1=1 R2=1 G1=1 G2=0 (log *)" $text] $left
} -result {1 1 0}

test char-mutex-4.4 {a garbled delay of the hand-over to G1 fails} -body {
    ready
    set garbled [garble_delay [slurp $log] "@arc 7 0 1 1"]
    lassign [rerun garbled [list write_log $garbled]] code text left
    list $code [string match "mutex_1 tt_025C_1v80: .meas delay gave '*e#*', which is no number, at R2->G1 rise when R1 at slew 0.1317 ns, load 0.0185 pF, from R1=1 R2=1 G1=0 G2=1 (log *)" $text] $left
} -result {1 1 0}

test char-mutex-4.5 {G2's final level missing from a leakage state fails} -body {
    ready
    set output [slurp $log]
    set start [string first "@leak 3\n" $output]
    regexp -indices -start $start -line {^final_g2\s+=\s+\S+[^\n]*\n} $output line
    lassign [rerun no_final [list write_log [string replace $output {*}$line ""]]] code text left
    list $code [string match "mutex_1 tt_025C_1v80: ngspice printed no .meas final_g2 at the leakage state R1=1 R2=1 G1=1 G2=0 (log *)" $text] $left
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
# functional model, and gives the grants after each as G1G2.
proc model_steps {case steps} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set bench [file join $folder bench.v]
    set channel [open $bench w]
    puts $channel "`timescale 1ns / 1ps"
    puts $channel "module bench;"
    puts $channel "    reg  r1 = 1'b0, r2 = 1'b0;"
    puts $channel "    wire g1, g2;"
    puts $channel "    mutex_1 arbiter (.R1(r1), .R2(r2), .G1(g1), .G2(g2));"
    puts $channel "    initial begin"
    foreach step $steps {
        puts $channel "        #1 $step"
        puts $channel "        #1 \$display(\"%b%b\", g1, g2);"
    }
    puts $channel "        \$finish;"
    puts $channel "    end"
    puts $channel "endmodule"
    close $channel
    set result [run_command [list iverilog -g2012 -o $folder/bench.vvp $bench \
                                 [file join $::root cells mutex_1 mutex_1.v]]]
    if {$result ne "0"} {
        error "iverilog: $result"
    }
    lsearch -all -inline -regexp [split [run_command [list vvp -n $folder/bench.vvp]] \n] {^[01xz]{2}$}
}

test char-mutex-5.1 {each request alone takes and drops its grant} -body {
    model_steps alone {{r1 = 1'b1;} {r1 = 1'b0;} {r2 = 1'b1;} {r2 = 1'b0;}}
} -result {10 00 01 00}

test char-mutex-5.2 {a later request waits and takes its grant when the first falls, both ways} -body {
    model_steps hand_over {
        {r1 = 1'b1;} {r2 = 1'b1;} {r1 = 1'b0;} {r1 = 1'b1;} {r2 = 1'b0;} {r1 = 1'b0;}
    }
} -result {10 10 01 01 10 00}

test char-mutex-5.3 {a waiting request that falls leaves the grant where it is} -body {
    model_steps withdrawn {{r2 = 1'b1;} {r1 = 1'b1;} {r1 = 1'b0;} {r2 = 1'b0;}}
} -result {01 01 01 00}

test char-mutex-5.4 {requests that rise in one step give x on both grants until one falls} -body {
    model_steps balance {
        {r1 = 1'b1; r2 = 1'b1;} {r2 = 1'b0;} {r1 = 1'b0;}
        {r2 = 1'b1; #0 r1 = 1'b1;} {r1 = 1'b0;} {r2 = 1'b0;}
    }
} -result {xx 10 00 xx 01 00}

test char-mutex-5.5 {an unknown request gives x only where the grant depends on it} -body {
    model_steps unknown {
        {r1 = 1'bx;} {r1 = 1'b0;} {r2 = 1'b1;} {r1 = 1'bx;} {r1 = 1'bz;} {r2 = 1'b0;}
    }
} -result {x0 00 01 01 01 x0}

file delete -force $scratch
cleanupTests
