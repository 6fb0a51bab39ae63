# ======================================================================
# all.tcl    runs every tcltest file, one process each
# ======================================================================

namespace eval runner {

    variable self [file normalize [info script]]

    # ------------------------------------------------------------------
    # child process
    # ------------------------------------------------------------------
    # Each test is wrapped so that its outcome is written to the results
    # file as it ends, which keeps the tests before a crash counted.
    proc child {file results} {
        set ::argv  {}
        set ::argc  0
        set ::argv0 $file

        variable channel [open $results w]
        fconfigure $channel -buffering line

        package require tcltest
        rename ::tcltest::test ::tcltest::RunnerTest
        proc ::tcltest::test {name args} {
            variable numTests
            array set before [array get numTests]
            catch {uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]} result options
            foreach {key outcome} {Passed pass Failed fail Skipped skip} {
                if {$numTests($key) > $before($key)} {
                    puts $::runner::channel "$outcome [string map {\n " "} $name]"
                }
            }
            return -options $options $result
        }

        if {[catch {uplevel #0 [list source $file]} message]} {
            puts stderr $::errorInfo
            puts $channel "crash [string map {\n " "} $message]"
            close $channel
            exit 1
        }
        puts $channel done
        close $channel
        exit 0
    }

    # ------------------------------------------------------------------
    # listed misses
    # ------------------------------------------------------------------
    proc read_misses {path} {
        if {![file isfile $path]} {
            error "missing list of misses $path"
        }
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel

        set misses {}
        set number 0
        foreach text $lines {
            incr number
            if {[regexp {^\s*(#|$)} $text]} {
                continue
            }
            if {![regexp {^\s*(\S+)\s+(\S.*?)\s*$} $text -> name reason]} {
                error "$path:$number: cannot parse, a test name and a reason are needed"
            }
            if {[dict exists $misses $name]} {
                error "$path:$number: $name is listed twice"
            }
            dict set misses $name $reason
        }
        return $misses
    }

    # ------------------------------------------------------------------
    # one test file
    # ------------------------------------------------------------------
    proc run_file {file scratch} {
        variable self
        set results [file join $scratch [file tail $file].results]
        set command [list [info nameofexecutable] $self -child $file $results]
        set pipe [open |[list {*}$command 2>@1] r]
        set output [read $pipe]
        set status [catch {close $pipe}]

        set outcomes {}
        set done  0
        set crash ""
        if {[file isfile $results]} {
            set channel [open $results r]
            foreach text [split [read $channel] \n] {
                if {[regexp {^(pass|fail|skip) (.*)$} $text -> outcome name]} {
                    lappend outcomes $name $outcome
                } elseif {$text eq "done"} {
                    set done 1
                } else {
                    regexp {^crash (.*)$} $text -> crash
                }
            }
            close $channel
        }

        if {$crash eq "" && $status} {
            set crash "exited abnormally"
        } elseif {$crash eq "" && !$done} {
            set crash "ended before the end of the file"
        }
        return [list outcomes $outcomes crash $crash output $output]
    }

    # ------------------------------------------------------------------
    # command line
    # ------------------------------------------------------------------
    proc main {arguments} {
        variable self
        set folder [file dirname $self]
        if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-dir"} {
            set folder [lindex $arguments 1]
        } elseif {[llength $arguments]} {
            puts "usage: all.tcl ?-dir FOLDER?"
            puts "0 passed, 1 failed"
            exit 1
        }

        set passed  0
        set failed  0
        set skipped 0
        set listed  0

        if {[catch {read_misses [file join $folder misses]} misses]} {
            puts "runner: $misses"
            puts "0 passed, 1 failed"
            exit 1
        }
        set files [lsort [glob -nocomplain -directory $folder *.test]]
        if {![llength $files]} {
            puts "runner: no .test files in $folder"
            puts "0 passed, 1 failed"
            exit 1
        }

        set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $temporary throughfifo-tests-[pid]-[clock clicks]]
        file mkdir $scratch

        set seen {}
        foreach file $files {
            set result [run_file $file $scratch]
            set outcomes [dict get $result outcomes]
            set notes {}
            set bad 0

            foreach {name outcome} $outcomes {
                dict set seen $name 1
                set miss [dict exists $misses $name]
                switch -- $outcome,$miss {
                    pass,0 {
                        incr passed
                    }
                    pass,1 {
                        incr failed
                        lappend notes "listed miss passed  $name (must leave the list)"
                    }
                    fail,0 {
                        incr failed
                        incr bad
                        lappend notes "FAILED  $name"
                    }
                    fail,1 {
                        incr listed
                        lappend notes "listed miss  $name  [dict get $misses $name]"
                    }
                    skip,0 - skip,1 {
                        incr skipped
                        lappend notes "skipped  $name"
                    }
                }
            }

            if {[dict get $result crash] ne ""} {
                incr failed
                incr bad
                lappend notes "CRASHED  [dict get $result crash]"
            } elseif {![llength $outcomes]} {
                incr failed
                incr bad
                lappend notes "ran no test"
            }

            if {$bad} {
                foreach line [split [string trimright [dict get $result output]] \n] {
                    puts "  | $line"
                }
            }
            puts [format "%-24s %d tests" [file tail $file] [expr {[llength $outcomes] / 2}]]
            foreach note $notes {
                puts "    $note"
            }
        }
        file delete -force $scratch

        dict for {name reason} $misses {
            if {![dict exists $seen $name]} {
                incr failed
                puts "listed miss not run  $name (must leave the list)"
            }
        }

        if {$listed} {
            puts "listed misses: $listed"
        }
        set summary "$passed passed, $failed failed"
        if {$skipped} {
            append summary ", $skipped skipped"
        }
        puts $summary
        exit [expr {$failed ? 1 : 0}]
    }
}

if {[lindex $argv 0] eq "-child" && [llength $argv] == 3} {
    runner::child [lindex $argv 1] [lindex $argv 2]
} else {
    runner::main $argv
}
