# ======================================================================
# runner.test    counting of the test runner
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set runner    [file join [file dirname [file normalize [info script]]] all.tcl]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-runner-[pid]-[clock clicks]]

# ----------------------------------------------------------------------
# sample test files
# ----------------------------------------------------------------------
set samples {
    pass {
        test sample-pass {passes} -body {expr {1 + 1}} -result 2
    }
    fail {
        test sample-fail {fails} -body {expr {1 + 1}} -result 3
    }
    miss {
        test sample-miss {fails, listed} -body {expr {1 + 1}} -result 3
    }
    stale {
        test sample-stale {passes, listed} -body {expr {1 + 1}} -result 2
    }
    broken {
        error "sample broken at load"
    }
    late {
        test sample-early {passes before the crash} -body {expr {1 + 1}} -result 2
        error "sample broken after one test"
    }
    quits {
        test sample-quits {passes before the exit} -body {expr {1 + 1}} -result 2
        exit 0
    }
    empty {
        set unused 1
    }
    skip {
        test sample-skip {skipped} -constraints absent -body {expr {1 + 1}} -result 2
    }
}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc folder {case names {misses ""}} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    foreach name $names {
        set channel [open [file join $folder $name.test] w]
        puts $channel "package require tcltest"
        puts $channel "namespace import ::tcltest::*"
        puts $channel [dict get $::samples $name]
        puts $channel "cleanupTests"
        close $channel
    }
    if {$misses ne "none"} {
        set channel [open [file join $folder misses] w]
        puts -nonewline $channel $misses
        close $channel
    }
    return $folder
}

# Returns the exit code, the runner's notes and its last line.
proc run {folder} {
    set pipe [open |[list [info nameofexecutable] $::runner -dir $folder 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^(    \S|runner: |listed miss )} $line]} {
            lappend notes [string trim $line]
        }
    }
    return [list $code $notes [lindex [split $output \n] end]]
}

# ----------------------------------------------------------------------
# one outcome a case
# ----------------------------------------------------------------------
test runner-1.1 {a passing test is counted passed} -body {
    run [folder 1.1 pass]
} -result {0 {} {1 passed, 0 failed}}

test runner-1.2 {a failing test is counted failed} -body {
    run [folder 1.2 fail]
} -result {1 {{FAILED  sample-fail}} {0 passed, 1 failed}}

test runner-1.3 {a listed miss that fails is not counted} -body {
    run [folder 1.3 miss "sample-miss  adds wrong on purpose\n"]
} -result {0 {{listed miss  sample-miss  adds wrong on purpose}} {0 passed, 0 failed}}

test runner-1.4 {a listed miss that passes is counted failed} -body {
    run [folder 1.4 stale "sample-stale  no longer fails\n"]
} -result {1 {{listed miss passed  sample-stale (must leave the list)}} {0 passed, 1 failed}}

test runner-1.5 {a file that errors at load is counted failed} -body {
    run [folder 1.5 broken]
} -result {1 {{CRASHED  sample broken at load}} {0 passed, 1 failed}}

test runner-1.6 {tests before a load error still count} -body {
    run [folder 1.6 late]
} -result {1 {{CRASHED  sample broken after one test}} {1 passed, 1 failed}}

test runner-1.7 {a file that exits early is counted failed} -body {
    run [folder 1.7 quits]
} -result {1 {{CRASHED  ended before the end of the file}} {1 passed, 1 failed}}

test runner-1.8 {a file that runs no test is counted failed} -body {
    run [folder 1.8 empty]
} -result {1 {{ran no test}} {0 passed, 1 failed}}

test runner-1.9 {a skipped test is shown on the last line} -body {
    run [folder 1.9 skip]
} -result {0 {{skipped  sample-skip}} {0 passed, 0 failed, 1 skipped}}

# ----------------------------------------------------------------------
# files together
# ----------------------------------------------------------------------
test runner-2.1 {every outcome lands in its own count} -body {
    set misses "sample-miss  adds wrong on purpose\nsample-stale  no longer fails\n"
    lindex [run [folder 2.1 {broken fail miss pass stale} $misses]] 2
} -result {1 passed, 3 failed}

test runner-2.2 {a crash does not hide the files after it} -body {
    run [folder 2.2 {broken pass}]
} -result {1 {{CRASHED  sample broken at load}} {1 passed, 1 failed}}

# ----------------------------------------------------------------------
# list of misses
# ----------------------------------------------------------------------
test runner-3.1 {a listed miss that never ran is counted failed} -body {
    run [folder 3.1 pass "sample-gone  was removed\n"]
} -result {1 {{listed miss not run  sample-gone (must leave the list)}} {1 passed, 1 failed}}

test runner-3.2 {a missing list of misses fails} -body {
    lassign [run [folder 3.2 pass none]] code notes last
    list $code [string match "runner: missing list of misses *" [lindex $notes 0]] $last
} -result {1 1 {0 passed, 1 failed}}

test runner-3.3 {a listed miss without a reason fails} -body {
    lassign [run [folder 3.3 miss "sample-miss\n"]] code notes last
    list $code [string match "runner: *misses:1: cannot parse*" [lindex $notes 0]] $last
} -result {1 1 {0 passed, 1 failed}}

test runner-3.4 {a folder without test files fails} -body {
    run [folder 3.4 {}]
} -result [list 1 [list "runner: no .test files in [file join $scratch 3.4]"] {0 passed, 1 failed}]

file delete -force $scratch
cleanupTests
