# ======================================================================
# mutations.test    planted bugs in product code, each caught
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set faults    [file join $root tests faults]
set cases     [file join $root tests cases mutations]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-mutations-[pid]-[clock clicks]]
file mkdir $scratch

# The planted bugs that the suite must catch. A patch that goes missing
# from tests/faults fails its test here instead of dropping out.
set planted {
    mutation_char_rise_energy
    mutation_char_input_energy_least
    mutation_char_rise_cap_last
    mutation_liberty_transition_from_delay
    mutation_liberty_capacitance_swapped
    mutation_liberty_leakage_sum
    mutation_char_slowest_two_sides
    mutation_char_repeated_option
    mutation_char_arc_first_output
    mutation_char_energy_other_grant
    mutation_verilog_lends_to_unconditional
    mutation_verilog_lends_repeated_edge
    mutation_verilog_unconditional_least
    mutation_verilog_first_conditional
    mutation_runsh_forced_tt
    mutation_compare_no_removed_port
    mutation_compare_no_db_only_connection
    mutation_compare_held_counted
    mutation_keeper_last_trig_edge
    mutation_template_direction
    mutation_template_direction_unread
    mutation_template_followpins_pitch
    mutation_template_followpins_offset
    mutation_mutex_last_both
    mutation_write_reference_unlifted
    mutation_write_reopen_left_out
    mutation_compare_latch_edges_swapped
    mutation_char_setup_rising_edge
    mutation_char_constraint_least
    mutation_liberty_constraint_axes
    mutation_char_pushout_doubled
}

# ----------------------------------------------------------------------
# patch header
# ----------------------------------------------------------------------
# The lines before the diff must open with "Deliberate test bug:" and
# name the test files that catch the bug on a "Caught by:" line.
proc header {patch} {
    set name [file tail $patch]
    if {![file isfile $patch]} {
        error "$name: no such patch"
    }
    set channel [open $patch r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string match "--- *" $line] || [string match "diff *" $line]} {
            break
        }
        lappend lines $line
    }
    if {![string match "Deliberate test bug: *" [lindex $lines 0]]} {
        error "$name: the first line does not begin 'Deliberate test bug:'"
    }
    if {[llength $lines] == [llength [split $text \n]]} {
        error "$name: holds no diff"
    }

    set files {}
    foreach line $lines {
        if {![regexp {^Caught by:\s*(.*?)\s*$} $line -> words]} {
            continue
        }
        foreach word [split [string map {, " "} $words]] {
            if {$word eq ""} {
                continue
            }
            if {![regexp {^tests/[a-z0-9_]+\.test$} $word]} {
                error "$name: '$word' on the 'Caught by:' line is no test file"
            }
            if {$word eq "tests/mutations.test"} {
                error "$name: tests/mutations.test cannot catch a bug, because it runs the others"
            }
            if {![file isfile [file join $::root $word]]} {
                error "$name: the catching file $word does not exist"
            }
            lappend files $word
        }
    }
    if {![llength $files]} {
        error "$name: no 'Caught by:' line names a test file"
    }
    return $files
}

# ----------------------------------------------------------------------
# copies of the project
# ----------------------------------------------------------------------
# Sources are copied and build/ is linked, so that every copy reads the
# one set of built netlists and the routed block. Only the named test
# files are kept in the copy's tests/.
proc copy_project {folder files} {
    file mkdir $folder
    foreach entry [glob -nocomplain -directory $::root -tails *] {
        if {$entry ne "build"} {
            file copy [file join $::root $entry] [file join $folder $entry]
        }
    }
    file link -symbolic [file join $folder build] [file join $::root build]
    foreach path [glob -nocomplain -directory [file join $folder tests] *.test] {
        if {"tests/[file tail $path]" ni $files} {
            file delete $path
        }
    }
}

proc plant {folder patch} {
    set command [list patch -p1 --batch --silent -d $folder -i $patch]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "[file tail $patch] does not apply: $message"
    }
}

# Outcome of the runner's output: caught when at least one test failed.
# A crash, a file that ran no test or a listed miss that passed is
# reported apart and is no catch.
proc verdict {output} {
    set failed {}
    set broken {}
    foreach line [split $output \n] {
        if {[regexp {^\s+FAILED\s+(\S+)} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^\s+(CRASHED .*|ran no test|listed miss passed .*)$} $line -> what]} {
            lappend broken [string trim $what]
        }
    }
    if {![regexp -line {^\d+ passed, \d+ failed} $output]} {
        lappend broken "the runner printed no summary"
    }
    return [list failed $failed broken $broken]
}

# ----------------------------------------------------------------------
# runs, a few at a time
# ----------------------------------------------------------------------
# jobs: {name {patch PATH files {tests/X.test ...}} ...}, where an empty
# patch runs the clean copy. Returns {name {failed {...} broken {...}}}.
proc run_all {jobs} {
    set limit [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "JOBS is '$limit', not a positive count"
    }
    set results {}
    set running {}
    set queue [dict keys $jobs]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $limit} {
            set queue [lassign $queue name]
            set job [dict get $jobs $name]
            set folder [file join $::scratch $name]
            if {[catch {
                copy_project $folder [dict get $job files]
                if {[dict get $job patch] ne ""} {
                    plant $folder [dict get $job patch]
                }
            } message]} {
                dict set results $name [list failed {} broken [list $message]]
                continue
            }
            set command [list [info nameofexecutable] [file join $folder tests all.tcl]]
            lappend running $name [open |[list {*}$command 2>@1] r]
        }
        if {![llength $running]} {
            continue
        }
        set running [lassign $running name channel]
        set output [read $channel]
        catch {close $channel}
        dict set results $name [verdict $output]
        file delete -force [file join $::scratch $name]
    }
    return $results
}

# ----------------------------------------------------------------------
# every run of this file
# ----------------------------------------------------------------------
set jobs {}
set catching {}
set problems {}
foreach name $planted {
    set patch [file join $faults $name.patch]
    if {[catch {header $patch} files]} {
        dict set problems $name $files
        continue
    }
    dict set jobs $name [list patch $patch files $files]
    foreach file $files {
        dict set catching $file 1
    }
}
dict set jobs clean [list patch {} files [dict keys $catching]]

set probe_files {tests/runner.test}
dict set jobs probe_comment [list patch [file join $cases comment_only.patch] files $probe_files]
dict set jobs probe_runner  [list patch [file join $cases runner_summary.patch] files $probe_files]
dict set jobs probe_stray   [list patch [file join $cases stray_context.patch] files $probe_files]

set results [run_all $jobs]

proc outcome {name} {
    if {[dict exists $::problems $name]} {
        return "header: [dict get $::problems $name]"
    }
    set result [dict get $::results $name]
    if {[llength [dict get $result broken]]} {
        return "broken: [join [dict get $result broken] {; }]"
    }
    if {[llength [dict get $result failed]]} {
        return caught
    }
    return "not caught"
}

# ----------------------------------------------------------------------
# the runner's own cases
# ----------------------------------------------------------------------
test mutations-1.1 {a patch without the deliberate-bug line is refused} -body {
    header [file join $cases no_label.patch]
} -returnCodes error -result {no_label.patch: the first line does not begin 'Deliberate test bug:'}

test mutations-1.2 {a patch without a catching file is refused} -body {
    header [file join $cases no_catcher.patch]
} -returnCodes error -result {no_catcher.patch: no 'Caught by:' line names a test file}

test mutations-1.3 {a catching file that does not exist is refused} -body {
    header [file join $cases missing_catcher.patch]
} -returnCodes error -result {missing_catcher.patch: the catching file tests/absent.test does not exist}

test mutations-1.4 {this file cannot be the catching file} -body {
    header [file join $cases self_catcher.patch]
} -returnCodes error -result {self_catcher.patch: tests/mutations.test cannot catch a bug, because it runs the others}

test mutations-1.5 {a header with no diff below it is refused} -body {
    header [file join $cases header_only.patch]
} -returnCodes error -result {header_only.patch: holds no diff}

test mutations-1.6 {a missing patch is refused} -body {
    header [file join $cases absent.patch]
} -returnCodes error -result {absent.patch: no such patch}

test mutations-1.7 {the catching files of a good header} -body {
    header [file join $cases comment_only.patch]
} -result {tests/runner.test}

test mutations-2.1 {a comment-only change is not caught} -body {
    outcome probe_comment
} -result {not caught}

test mutations-2.2 {a change to the runner's summary line is caught} -body {
    outcome probe_runner
} -result caught

test mutations-2.3 {a patch whose context is not in the copy is broken, not caught} -body {
    outcome probe_stray
} -match glob -result {broken: stray_context.patch does not apply*}

test mutations-2.4 {a crash is no catch} -body {
    verdict "runner.test              0 tests\n    CRASHED  invalid command name \"oops\"\n0 passed, 1 failed"
} -result {failed {} broken {{CRASHED  invalid command name "oops"}}}

test mutations-2.5 {output without the summary line is no catch} -body {
    verdict "runner.test              1 tests\n    FAILED  runner-1.1"
} -result {failed runner-1.1 broken {{the runner printed no summary}}}

# ----------------------------------------------------------------------
# the planted bugs
# ----------------------------------------------------------------------
test mutations-3.0 {the catching files pass on a clean copy} -body {
    outcome clean
} -result {not caught}

set number 0
foreach name $planted {
    incr number
    test mutations-3.$number "$name is caught" -body {
        outcome $name
    } -result caught
}

file delete -force $scratch
cleanupTests
