# ======================================================================
# compare.test    our cells against the kit's at the reference point
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root char compare.tcl]
set stub      [file join $root tests cases compare_stub.lib]
set ours_lib  [file join $root lib throughfifo__tt_025C_1v80.lib]
set kit_lib   [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-compare-[pid]-[clock clicks]]
file mkdir $scratch

source $script

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the stub with edits, each of which must occur exactly once,
# so that a case can never pass because its edit missed.
proc stub_copy {case args} {
    set text [slurp $::stub]
    foreach {old new} $args {
        set shorter [string map [list $old ""] $text]
        set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
        if {$count != 1} {
            error "stub_copy: '$old' found $count times"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $case.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc stub_side {path cell} {
    set spec [dict get $compare::pairs [expr {$cell eq "stub_inv" ? "inv_1" : "c2_1"}] kit]
    dict set spec cell $cell
    set library [libread::read_liberty $path]
    compare::side $library $path $spec
}

proc run {command} {
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [string trimright "$code\n$output" \n]
}

proc near {value hand} {
    expr {abs(1e3 * $value - $hand) <= 0.5}
}

# ----------------------------------------------------------------------
# hand check at the reference point
# ----------------------------------------------------------------------
# Read by eye from both files at an input slew of 0.059 ns and a load of
# 0.009 pF.
#
# Our Liberty has both on its grid (third slew row, second load column):
#   inv_1 cell_rise 0.0733360, cell_fall 0.0728706 ns
#         rise_transition 0.0683045, fall_transition 0.0595567 ns
#   c2_1  A to Y when B cell_rise 0.1652230, when !B cell_fall 0.2691790 ns
#
# The kit's slews around 0.059 are 0.05855 and 0.08782, so the slew
# fraction is u = 0.00045 / 0.02927 = 0.015374.
#
# sky130_fd_sc_hs__inv_1, loads 0.00894 and 0.01073, v = 0.00006 / 0.00179
# = 0.033520:
#   cell_rise  0.05855: 0.06972 0.07702 -> 0.06972 + v 0.00730 = 0.069965
#              0.08782: 0.08109 0.08833 -> 0.08109 + v 0.00724 = 0.081333
#              0.069965 + u 0.011368 = 0.070140 ns, 70.14 ps
#   cell_fall  0.05855: 0.05099 0.05562 -> 0.05099 + v 0.00463 = 0.051145
#              0.08782: 0.05950 0.06496 -> 0.05950 + v 0.00546 = 0.059683
#              0.051145 + u 0.008538 = 0.051277 ns, 51.28 ps
#
# sky130_fd_sc_hs__maj3_1 A to X, loads 0 and 0.00979, v = 0.009 / 0.00979
# = 0.919305:
#   cell_rise when (!B&C)
#              0.05855: 0.09163 0.14618 -> 0.09163 + v 0.05455 = 0.141778
#              0.08782: 0.09859 0.15302 -> 0.09859 + v 0.05443 = 0.148628
#              0.141778 + u 0.006850 = 0.141883 ns, 141.88 ps
#   cell_fall when (B&!C)
#              0.05855: 0.15656 0.20921 -> 0.15656 + v 0.05265 = 0.204961
#              0.08782: 0.16581 0.21846 -> 0.16581 + v 0.05265 = 0.214211
#              0.204961 + u 0.009250 = 0.205104 ns, 205.10 ps
set hand {
    inv_1 {rise 73.336 fall 72.871 rise_transition 68.305 fall_transition 59.557}
    c2_1  {rise 165.223 fall 269.179}
    sky130_fd_sc_hs__inv_1  {rise 70.140 fall 51.277}
    sky130_fd_sc_hs__maj3_1 {rise 141.883 fall 205.104}
}

set ours_library [libread::read_liberty $ours_lib {inv_1 c2_1}]
set kit_library  [libread::read_liberty $kit_lib {sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__maj3_1}]
set figures {}
dict for {pair spec} $compare::pairs {
    dict set figures [dict get $spec ours cell] [compare::side $ours_library $ours_lib [dict get $spec ours]]
    dict set figures [dict get $spec kit cell] [compare::side $kit_library $kit_lib [dict get $spec kit]]
}

proc against_hand {cell} {
    set result {}
    foreach edge {rise fall} {
        lappend result [near [dict get $::figures $cell $edge delay] [dict get $::hand $cell $edge]]
    }
    return $result
}

test compare-1.1 {the kit's inv_1 rise and fall are within 0.5 ps of the hand figures} -body {
    against_hand sky130_fd_sc_hs__inv_1
} -result {1 1}

test compare-1.2 {the kit's maj3_1 rise and fall are within 0.5 ps of the hand figures} -body {
    list {*}[against_hand sky130_fd_sc_hs__maj3_1] \
        [dict get $figures sky130_fd_sc_hs__maj3_1 rise when] \
        [dict get $figures sky130_fd_sc_hs__maj3_1 fall when]
} -result {1 1 !B&C B&!C}

test compare-1.3 {our inv_1 and c2_1 are their grid entries to 0.5 ps} -body {
    concat [against_hand inv_1] [against_hand c2_1]
} -result {1 1 1 1}

test compare-1.4 {rise and fall delays are not swapped} -body {
    set result {}
    foreach cell {c2_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__maj3_1} {
        lappend result [near [dict get $figures $cell rise delay] [dict get $hand $cell fall]] \
            [near [dict get $figures $cell fall delay] [dict get $hand $cell rise]]
    }
    return $result
} -result {0 0 0 0 0 0}

# Our inv_1's rise and fall delays are 0.47 ps apart, inside the
# tolerance, so its transitions tell the two edges apart instead.
test compare-1.5 {our inv_1 rise and fall transitions are not swapped} -body {
    set inv [dict get $figures inv_1]
    list [near [dict get $inv rise transition] [dict get $hand inv_1 rise_transition]] \
        [near [dict get $inv fall transition] [dict get $hand inv_1 fall_transition]] \
        [near [dict get $inv rise transition] [dict get $hand inv_1 fall_transition]] \
        [near [dict get $inv fall transition] [dict get $hand inv_1 rise_transition]]
} -result {1 1 0 0}

test compare-1.6 {the committed pages are what the script writes now} -body {
    set folder [file join $scratch 1.6]
    set result [run [list [info nameofexecutable] $script -output $folder]]
    list [lindex [split $result \n] 0] \
        [string equal [slurp $folder/inv_1_timing.rst] [slurp [file join $root doc cells inv_1_timing.rst]]] \
        [string equal [slurp $folder/c2_1_timing.rst] [slurp [file join $root doc cells c2_1_timing.rst]]]
} -result {0 1 1}

# ----------------------------------------------------------------------
# slowest when condition
# ----------------------------------------------------------------------
# The stub's maj3 has rise 0.141 ns when !B&C and 0.136 ns when B&!C,
# fall 0.199 ns when !B&C and 0.205 ns when B&!C. The edits swap which
# is slower, so that each edge is tried with the slower candidate listed
# first and listed second.
proc picked {figures edge} {
    set chosen [dict get $figures $edge]
    list [dict get $chosen when] [format %.3f [dict get $chosen delay]] \
        [format %.3f [dict get $chosen transition]]
}

test compare-2.1 {the rise keeps the slower when, listed second} -body {
    picked [stub_side $stub stub_maj] rise
} -result {!B&C 0.141 0.071}

test compare-2.2 {the rise keeps the slower when, listed first} -body {
    set path [stub_copy 2.2 {values ("0.141, 0.141", "0.141, 0.141")} {values ("0.131, 0.131", "0.131, 0.131")}]
    picked [stub_side $path stub_maj] rise
} -result {B&!C 0.136 0.072}

test compare-2.3 {the fall keeps the slower when, listed second} -body {
    picked [stub_side $stub stub_maj] fall
} -result {B&!C 0.205 0.062}

test compare-2.4 {the fall keeps the slower when, listed first} -body {
    set path [stub_copy 2.4 {values ("0.205, 0.205", "0.205, 0.205")} {values ("0.195, 0.195", "0.195, 0.195")}]
    picked [stub_side $path stub_maj] fall
} -result {!B&C 0.199 0.061}

test compare-2.5 {the page names the slower when of each edge and the other} -body {
    set maj [stub_side $stub stub_maj]
    list [compare::choice $maj rise] [compare::choice $maj fall]
} -result {{the rise when !B&C (B tied to X), 141.0 ps against 136.0 ps when B&!C (C tied to X)} {the fall when B&!C (B tied to X), 205.0 ps against 199.0 ps when !B&C (C tied to X)}}

# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------
test compare-3.1 {a reference slew just under a table fails} -body {
    set path [stub_copy 3.1 \
        "index_1 (\"0.01, 0.1\");\n                    index_2 (\"0.001, 0.02\");\n                    values (\"0.050, 0.050\"" \
        "index_1 (\"0.0591, 0.1\");\n                    index_2 (\"0.001, 0.02\");\n                    values (\"0.050, 0.050\""]
    stub_side $path stub_inv
} -returnCodes error -result {stub_inv: A to Y fall cell_fall: the reference slew 0.059 lies outside the table's 0.0591 to 0.1}

test compare-3.2 {a reference load just over a table fails} -body {
    set path [stub_copy 3.2 \
        "index_2 (\"0.001, 0.02\");\n                    values (\"0.064, 0.064\"" \
        "index_2 (\"0.001, 0.0089\");\n                    values (\"0.064, 0.064\""]
    stub_side $path stub_inv
} -returnCodes error -result {stub_inv: A to Y rise rise_transition: the reference load 0.009 lies outside the table's 0.001 to 0.0089}

test compare-3.3 {a missing cell fails in the reader} -body {
    libread::read_liberty $stub {stub_inv nocell_1}
} -returnCodes error -result "$stub has no cell nocell_1"

test compare-3.4 {a cell held twice fails in the reader} -body {
    set path [stub_copy 3.4 {cell ("stub_maj")} {cell ("stub_inv")}]
    libread::read_liberty $path {stub_inv}
} -returnCodes error -result "[file join $scratch 3.4.lib] holds the cell stub_inv 2 times"

test compare-3.5 {a Liberty cut off inside a wanted cell fails in the reader} -body {
    set text [slurp $stub]
    set path [file join $scratch 3.5.lib]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first {when : "(B&!C)";} $text]]
    close $channel
    libread::read_liberty $path {stub_maj}
} -returnCodes error -result "[file join $scratch 3.5.lib] is cut off inside the cell stub_maj"

test compare-3.6 {a missing cell fails in the comparison} -body {
    compare::side [libread::read_liberty $stub] $stub [dict get $compare::pairs inv_1 kit]
} -returnCodes error -result "$stub has no cell sky130_fd_sc_hs__inv_1"

test compare-3.7 {a missing kit cell stops the run, and no page is written} -body {
    set folder [file join $scratch 3.7]
    set result [run [list [info nameofexecutable] $script -kit $stub -output $folder]]
    list $result [glob -nocomplain -directory $folder *]
} -result [list "1\ncompare.tcl: $stub has no cell sky130_fd_sc_hs__inv_1" {}]

test compare-3.8 {a table entry that is no number fails} -body {
    set path [stub_copy 3.8 {values ("0.136, 0.136", "0.136, 0.136")} {values ("0.136, 0.1x36", "0.136, 0.136")}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when B&!C cell_rise values holds '0.1x36', not a number}

test compare-3.9 {a table row one entry short fails} -body {
    set path [stub_copy 3.9 {values ("0.199, 0.199", "0.199, 0.199")} {values ("0.199, 0.199", "0.199")}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X fall when !B&C cell_fall: a row of 1 entries for 2 loads}

test compare-3.10 {an arc without its energy table fails} -body {
    set path [stub_copy 3.10 {related_pin : "A";
                when : "(B&!C) | (!B&C)";} {related_pin : "B";
                when : "(B&!C) | (!B&C)";}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when B&!C: 0 internal_power groups hold its rise_power, not one}

test compare-3.11 {an energy group that does not cover the when fails} -body {
    set path [stub_copy 3.11 {when : "(B&!C) | (!B&C)";} {when : "(B&!C)";}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when !B&C: 0 internal_power groups hold its rise_power, not one}

test compare-3.12 {a when that names no input fails} -body {
    set path [stub_copy 3.12 {when : "(!B&C)";} {when : "(!B&D)";}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when B&!C: when '(!B&D)' names D, which is no input of the cell}

test compare-3.13 {slew thresholds that differ between edges fail} -body {
    set path [stub_copy 3.13 {slew_upper_threshold_pct_fall : 80.0;} {slew_upper_threshold_pct_fall : 70.0;}]
    compare::thresholds [libread::read_liberty $path] $path
} -returnCodes error -result "[file join $scratch 3.13.lib]: slew_upper_threshold_pct_rise and slew_upper_threshold_pct_fall differ"

test compare-3.14 {FLOW_HOME unset and no kit Liberty fails} -body {
    run [list env -u FLOW_HOME [info nameofexecutable] $script -output [file join $scratch 3.14]]
} -result "1\ncompare.tcl: FLOW_HOME is not set and no -kit Liberty was given"

# ----------------------------------------------------------------------
# energy conventions
# ----------------------------------------------------------------------
# Tables flat in slew over loads 0.001 and 0.02 pF, whose rise less fall
# energy grows by the given share of C V^2 at 1.8 V.
proc convention_figures {share} {
    set slews {0.01 0.1}
    set loads {0.001 0.02}
    set step [expr {$share * 0.019 * 1.8 * 1.8}]
    set rise [list $slews $loads [list [list 0.0 $step] [list 0.0 $step]]]
    set fall [list $slews $loads {{0.0 0.0} {0.0 0.0}}]
    dict create rise [dict create energy 0.02 table $rise] fall [dict create energy 0.01 table $fall]
}

proc convention_check {share convention} {
    if {[catch {compare::internal [convention_figures $share] $convention 1.8 stub} result]} {
        return fails
    }
    return passes
}

test compare-4.1 {the kit's convention holds from 0.8 to 1.2 of C V^2} -body {
    lmap share {0.79 0.81 1.19 1.21} {convention_check $share half}
} -result {fails passes passes fails}

test compare-4.2 {the characteriser's convention holds from -0.2 to 0.2 of C V^2} -body {
    lmap share {-0.21 -0.19 0.19 0.21} {convention_check $share whole}
} -result {fails passes passes fails}

test compare-4.3 {the kit's energies move by half of C V^2 at the reference load} -body {
    set energy [compare::internal [convention_figures 1.0] half 1.8 stub]
    list [format %.5f [dict get $energy rise]] [format %.5f [dict get $energy fall]]
} -result {0.00542 0.02458}

test compare-4.4 {the characteriser's energies are kept} -body {
    set energy [compare::internal [convention_figures 0.0] whole 1.8 stub]
    list [format %.5f [dict get $energy rise]] [format %.5f [dict get $energy fall]]
} -result {0.02000 0.01000}

test compare-4.5 {the failure names the growth and the convention} -body {
    compare::internal [convention_figures 0.5] half 1.8 stub
} -returnCodes error -result {stub: rise less fall energy grows by 0.500 C V^2 with the load, where the half convention gives 1.0}

# ----------------------------------------------------------------------
# when conditions
# ----------------------------------------------------------------------
test compare-5.1 {Liberty's forms of and, or and not} -body {
    set levels {A 1 B 0 C 1}
    list [compare::holds "A B" $levels t] [compare::holds "A*C+B" $levels t] \
        [compare::holds "!(A&C)" $levels t] [compare::holds "A^C" $levels t] [compare::holds "" $levels t]
} -result {0 1 0 0 1}

test compare-5.2 {the postfix not is refused} -body {
    compare::holds "A'" {A 1} t
} -returnCodes error -result {t: cannot read ''' in the when 'A''}

test compare-5.3 {a when that never holds fails} -body {
    compare::covers "" "A&!A" {A} t
} -returnCodes error -result {t: the when 'A&!A' never holds}

file delete -force $scratch
cleanupTests
