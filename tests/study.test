# ======================================================================
# study.test    keeper study driver: variants, parsing, picks, marks
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases study]

source [file join $root benches study study.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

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

set schematic [slurp [file join $cases c2_1.spice]]
set recorded  [slurp [file join $cases tt_025C_1v80.out]]

# ----------------------------------------------------------------------
# variants
# ----------------------------------------------------------------------
test variant-long {every size becomes a parameter with the schematic's default} -body {
    set text [study::variant $schematic c2_1_long long 0]
    list [regexp -line {^\.subckt c2_1_long A B Y VPWR VGND .*lmnk=2\.0 .*} $text] \
         [regexp -line {^XMNK X Y VGND VGND sky130_fd_pr__nfet_01v8 L=\{lmnk\} W=\{wmnk\} nf=\{nfmnk\} } $text] \
         [regexp -all -line {=\{} $text]
} -result {1 1 24}

test variant-lifted {a lifted keeper has its drains on its own sources, gates on Y} -body {
    set text [study::variant $schematic c2_1_long_lifted long 1]
    list [regexp -line {^XMNK VGND Y VGND VGND } $text] [regexp -line {^XMPK VPWR Y VPWR VPWR } $text] \
         [regexp -line {^XMNK X } $text]
} -result {1 1 0}

test variant-series {a series keeper chains its devices from X to the rail} -body {
    set text [study::variant $schematic c2_1_series_3_2 {series 3 2} 0]
    list [regexp -all -line {^XMNK[0-9] } $text] [regexp -all -line {^XMPK[0-9] } $text] \
         [regexp -line {^XMNK1 X Y mnk1 VGND } $text] [regexp -line {^XMNK3 mnk2 Y VGND VGND } $text] \
         [regexp -line {^XMPK2 mpk1 Y VPWR VPWR } $text]
} -result {3 2 1 1 1}

test variant-series-lifted {a lifted series keeper moves the first drain only} -body {
    set text [study::variant $schematic c2_1_series_3_2_lifted {series 3 2} 1]
    list [regexp -line {^XMNK1 VGND Y mnk1 VGND } $text] [regexp -line {^XMPK1 VPWR Y mpk1 VPWR } $text]
} -result {1 1}

test variant-missing-keeper {a schematic without the NMOS keeper line fails} -body {
    set broken [edit $schematic "XMNK X Y VGND VGND" "XMNQ X Y VGND VGND"]
    study::variant $broken c2_1_long long 0
} -returnCodes error -result {no sized line for XMNK in the schematic netlist}

test variant-two-keepers {a schematic with a second NMOS keeper line fails} -body {
    set line [lindex [regexp -inline -line {^XMNK .*$} $schematic] 0]
    set doubled [edit $schematic $line "$line\n$line"]
    study::variant $doubled c2_1_long long 0
} -returnCodes error -result {variant edit 'size of XMNK' matched 2 lines, not 1}

# ----------------------------------------------------------------------
# parsing of ngspice output
# ----------------------------------------------------------------------
# From the recorded lines: Y rise 111.022 / 97.1126 ps = 1.143 from B
# (A gives 1.104), Y fall 198.171 / 139.184 ps = 1.424 from B (A gives
# 1.360), and 25.542 / 89.8531 uA = 0.284, 46.491 / 186.964 uA = 0.249.
test parse-recorded {the recorded run gives the drawn keeper's figures} -body {
    set values [study::keeper_figures [study::parse $recorded] today {ratio margin flip}]
    format "%.3f %.3f %.3f %.3f" [dict get $values ratio_n] [dict get $values ratio_p] \
        [dict get $values slow_rise] [dict get $values slow_fall]
} -result {0.284 0.249 1.143 1.424}

test parse-missing {a missing figure fails} -body {
    set text [edit $recorded "\nsp_today = " "\nsq_today = "]
    study::keeper_figures [study::parse $text] today {ratio}
} -returnCodes error -result {figure sp_today is missing}

test parse-garbled {a garbled figure fails} -body {
    set text [regsub -line {^in_today = .*$} $recorded {in_today = 25.5u}]
    study::parse $text
} -returnCodes error -result {figure in_today is garbled: '25.5u'}

test parse-twice {a figure given twice fails} -body {
    set line [lindex [regexp -inline -line {^in_today = .*$} $recorded] 0]
    study::parse [edit $recorded $line "$line\n$line"]
} -returnCodes error -result {figure in_today given twice}

test parse-unfinished {a run without its last line fails} -body {
    study::parse [edit $recorded "done = 1" "done = 0"]
} -returnCodes error -result {ngspice did not finish the deck}

test parse-model-error {a size outside every model bin fails} -body {
    study::parse "$recorded\nError: could not find a valid modelname\n"
} -returnCodes error -match glob -result {ngspice error: Error: could not find*}

test parse-noflip-lifted {a lifted cell that never flips fails} -body {
    set text [regsub -line {^dfall_la_today = .*$} $recorded {dfall_la_today = noflip}]
    study::keeper_figures [study::parse $text] today {flip}
} -returnCodes error -result {figure dfall_la_today has no crossing}

test parse-noflip-fight {a flip against the keeper that never crosses is an infinite slowdown} -body {
    set text [regsub -line {^dfall_fb_today = .*$} $recorded {dfall_fb_today = noflip}]
    set values [study::keeper_figures [study::parse $text] today {flip}]
    list [dict get $values slow_fall] [dict get $values slowdown]
} -result {Inf Inf}

test parse-larger-input {the slowdown is the larger over the two inputs} -body {
    set text [regsub -line {^drise_fb_today = .*$} $recorded {drise_fb_today = 2.0E-10}]
    set values [study::keeper_figures [study::parse $text] today {flip}]
    set lifted [study::figure [study::parse $text] drise_lb_today]
    expr {abs([dict get $values slow_rise] - 2.0e-10 / $lifted) < 1e-9}
} -result 1

# ----------------------------------------------------------------------
# hold, noise margin and merged runs
# ----------------------------------------------------------------------
# At 1.60 V a high state at 1.52 V is 5% down and a low state at
# 0.096 V is 6% up, so the droop is 6%. A trip point of 0.70 V is 43.75%
# from the low rail and 56.25% from the high one, so the margin is
# 43.75%, and the held current is the smaller of 12 and 9 uA.
set static "vdd = 1.60
in_k = 10
sp_k = 40
ip_k = 5
sn_k = 100
trip_k = 0.70
hlo_k = 12
hhi_k = 9
hab1_k = 1.52
hab0_k = 0.001
hba1_k = 1.59
hba0_k = 0.096
done = 1
"

test hold-droop {the droop is the larger distance from the rail over vectors and states} -body {
    set values [study::keeper_figures [study::parse $static] k {ratio margin hold}]
    format "%.2f %.2f %.1f %.2f %.2f" [dict get $values droop] [dict get $values margin] \
        [dict get $values held] [dict get $values ratio_n] [dict get $values ratio_p]
} -result {6.00 43.75 9.0 0.25 0.05}

test hold-droop-high {a high state further from its rail sets the droop, in either vector} -body {
    set first  [regsub -line {^hab1_k = .*$} $static {hab1_k = 1.40}]
    set second [regsub -line {^hba1_k = .*$} $static {hba1_k = 1.40}]
    list [format %.2f [dict get [study::keeper_figures [study::parse $first] k {hold}] droop]] \
         [format %.2f [dict get [study::keeper_figures [study::parse $second] k {hold}] droop]]
} -result {12.50 12.50}

test margin-no-trip {a loop with no trip point fails} -body {
    set text [regsub -line {^trip_k = .*$} $static {trip_k = -1}]
    study::keeper_figures [study::parse $text] k {margin}
} -returnCodes error -result {no trip point for k}

test merge-twice {a figure given by both runs of a point fails} -body {
    study::merge {vdd 1.60 in_k 10} {vdd 1.60 in_k 11}
} -returnCodes error -result {figure in_k given by both runs}

test merge-supply {two runs of a point at different supplies fail} -body {
    study::merge {vdd 1.60} {vdd 1.95}
} -returnCodes error -result {figure vdd given by both runs}

# ----------------------------------------------------------------------
# site estimate
# ----------------------------------------------------------------------
# c2_1's NMOS row: 0.40 + 0.15 + 0.21 + 0.15 + 0.42 + 2.00 + 0.42 +
# 0.15 + 0.42 = 4.32 um, nine sites; 0.01 um more takes a tenth.
test sites-drawn {the drawn NMOS row gives the cell's nine sites} -body {
    list [study::sites {{0.15 plain 0.15 contact 2.00 contact 0.15}}] \
         [study::sites {{0.15 plain 0.15 contact 2.01 contact 0.15}}] \
         [study::sites {{0.15} {0.15 plain 0.15 contact 2.01 contact 0.15}}]
} -result {9 10 10}

test sites-unknown {an unknown row item fails} -body {
    study::sites {{0.15 gap 0.15}}
} -returnCodes error -result {unknown row item 'gap'}

# ----------------------------------------------------------------------
# binding corner
# ----------------------------------------------------------------------
test binding-first {the larger ratio binds, first in order} -body {
    study::binding {sf_n40C_1v60 0.63 ss_n40C_1v60 0.41}
} -result sf_n40C_1v60

test binding-second {the larger ratio binds, second in order} -body {
    study::binding {ss_n40C_1v60 0.41 sf_n40C_1v60 0.63}
} -result sf_n40C_1v60

test binding-empty {no values gives no binding corner} -body {
    study::binding {}
} -returnCodes error -result {no values to pick a binding corner from}

# ----------------------------------------------------------------------
# marks
# ----------------------------------------------------------------------
test mark-past-limit {a step just past the limit is not taken} -body {
    study::mark {{k1 0.40 1.501} {k2 0.30 1.40}} 1.5 0.1
} -result {k2 0.30 0.27}

test mark-at-limit {a step exactly at the limit is taken} -body {
    lrange [study::mark {{k1 0.40 1.5} {k2 0.30 1.40}} 1.5 0.1] 0 1
} -result {k1 0.40}

test mark-order {the largest passing ratio is taken in either order} -body {
    list [lindex [study::mark {{k1 0.20 1.2} {k2 0.30 1.4}} 1.5 0.1] 0] \
         [lindex [study::mark {{k2 0.30 1.4} {k1 0.20 1.2}} 1.5 0.1] 0]
} -result {k2 k2}

test mark-noflip {a keeper that stops the flip is never taken} -body {
    study::mark {{k1 0.90 Inf}} 1.5 0.1
} -result {}

test mark-guard {the guard is taken off the ratio} -body {
    format %.4f [lindex [study::mark {{k1 0.50 1.3}} 1.5 0.1] 2]
} -result 0.4500

# ----------------------------------------------------------------------
# rule calibration
# ----------------------------------------------------------------------
# Between 1 um (ratio 0.4) and 4 um (0.1) the log-log line gives 2 um
# for 0.2, since 0.2 is the geometric mean of the two ratios.
test length-interpolated {the length for a ratio is interpolated in log-log} -body {
    list [study::length_for {{4.0 0.1} {1.0 0.4}} 0.2] [study::length_for {{1.0 0.4} {4.0 0.1}} 0.2]
} -result {2.00 2.00}

test length-outside {a ratio outside the grid fails} -body {
    study::length_for {{1.0 0.4} {4.0 0.1}} 0.05
} -returnCodes error -result {ratio 0.05 lies outside the calibration grid}

# ----------------------------------------------------------------------
# second simulation
# ----------------------------------------------------------------------
# The keeper ratio bench (benches/c2_1_keeper_ratio.sp) gives 25.5 and
# 89.9 uA for the NMOS keeper and PMOS stack, 46.5 and 187.0 uA for the
# PMOS keeper and NMOS stack, at tt, 25 C, 1.80 V.
test ratio-second-simulation {the study's currents agree with the ratio bench} -body {
    set figures [study::parse $recorded]
    list [format %.1f [study::figure $figures in_today]] [format %.1f [study::figure $figures sp_today]] \
         [format %.1f [study::figure $figures ip_today]] [format %.1f [study::figure $figures sn_today]]
} -result {25.5 89.9 46.5 187.0}

# The held current on each side peaks just short of the trip point, with
# Y already a little off its rail, so it must come out a little under the
# keeper current of the ratio fixture (X at VDD/2, Y on its rail): 22.97
# against 25.54 uA for the NMOS keeper and 40.79 against 46.49 uA for the
# PMOS keeper. A swapped side or a factor of 2 falls outside 0.8 to 1.
test margin-second-simulation {the held currents agree with the keeper currents of the ratio fixture} -body {
    set figures [study::parse $recorded]
    list [expr {[study::figure $figures hlo_today] / [study::figure $figures in_today]}] \
         [expr {[study::figure $figures hhi_today] / [study::figure $figures ip_today]}]
} -match glob -result {0.[89]* 0.[89]*}

# The drawn cell's Liberty at tt, made from the extracted netlist, gives
# 165.22 ps rise, 270.67 ps fall and 103.48 fJ a cycle at this point.
# The schematic has no junction or wiring capacitance, so its figures
# must lie a little under those: between 0.7 and 1 of each. Swapped
# edges give 0.50 and 1.33, and a halved or doubled figure falls out too.
# The cycle also holds at least the load's C V^2, 9 fF x 1.8^2 = 29.16 fJ.
test timing-second-simulation {the drawn cell's delays and energy agree with its Liberty} -body {
    set values [study::timing_figures [study::parse [slurp [file join $cases timing_today.out]]] today]
    set result {}
    foreach {figure liberty} {rise 165.22 fall 270.67 energy 103.48} {
        set share [expr {[dict get $values $figure] / $liberty}]
        lappend result [expr {$share > 0.7 && $share < 1.0}]
    }
    lappend result [expr {[dict get $values energy] > 29.16}]
} -result {1 1 1 1}

test timing-slower-input {the delay is the slower of the arcs from A and from B} -body {
    set text [slurp [file join $cases timing_today.out]]
    set text [regsub -line {^trise_b_today = .*$} $text {trise_b_today = 2.0E-10}]
    dict get [study::timing_figures [study::parse $text] today] rise
} -result 200.0

test timing-missing {a missing delay fails} -body {
    set text [regsub -line {^tfall_a_today = .*\n} [slurp [file join $cases timing_today.out]] {}]
    study::timing_figures [study::parse $text] today
} -returnCodes error -result {figure tfall_a_today is missing}

# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-study-[pid]-[clock clicks]]

proc tiny_deck {folder last} {
    study::write_file [file join $folder deck.sp] \
        "tiny deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"$last\"\nquit 0\n.endc\n.end\n"
}

proc with_jobs {value} {
    set saved [array get ::env JOBS]
    if {$value eq "unset"} {
        unset -nocomplain ::env(JOBS)
    } else {
        set ::env(JOBS) $value
    }
    set failed [catch study::jobs result]
    unset -nocomplain ::env(JOBS)
    array set ::env $saved
    return [list $failed $result]
}

test jobs-count {JOBS is taken as given, and the cores without it} -body {
    list [with_jobs 1] [with_jobs 12] [expr {[lindex [with_jobs unset] 1] == [exec nproc]}]
} -result {{0 1} {0 12} 1}

test jobs-garbled {JOBS of 0, empty or garbled fails} -body {
    lmap value {0 {} 2x -1} {lindex [with_jobs $value] 0}
} -result {1 1 1 1}

test run-finished {a deck that ends with its last line runs} -body {
    tiny_deck [file join $scratch good] "done = 1"
    study::run_all [list [file join $scratch good]] 2
    regexp -line {^done = 1$} [slurp [file join $scratch good run.log]]
} -result 1 -output "ran [file join $scratch good]\n"

test run-unfinished {a deck without its last line fails the runs} -body {
    tiny_deck [file join $scratch bad] "done = 0"
    tiny_deck [file join $scratch fine] "done = 1"
    study::run_all [list [file join $scratch bad] [file join $scratch fine]] 2
} -returnCodes error -match glob -result {ngspice failed in */bad (ngspice did not finish the deck)} \
  -output "ran [file join $scratch fine]\n"

file delete -force $scratch

cleanupTests
