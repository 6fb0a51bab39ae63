#!/usr/bin/env tclsh
# ======================================================================
# run.tcl    characterise every cell at the given corners in parallel
# ======================================================================

namespace eval run {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable script  [file join $here char.tcl]
    variable build   {}
    variable running 0
    variable failed  {}
    variable times   {}
    variable output
    array set output {}
}
source [file join $run::here char.tcl]

namespace eval run {

    proc cores {} {
        if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
            error "nproc gave no core count"
        }
        return $count
    }

    # Runs at a time, from JOBS when make passes it, so that a flow
    # running beside this one keeps its share of the cores.
    proc limit {} {
        if {![info exists ::env(JOBS)]} {
            return [cores]
        }
        set count $::env(JOBS)
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "JOBS is '$count', where a whole number of runs at a time, 1 or more, is needed"
        }
        return $count
    }

    # Extraction runs once for each cell before any characterisation,
    # because two corners of one cell would otherwise both start it.
    proc extract {cells} {
        foreach cell $cells {
            char::netlist [char::cell $cell]
        }
    }

    proc start {cell corner} {
        variable script
        variable build
        variable running
        set command [list [info nameofexecutable] $script $cell $corner]
        if {$build ne ""} {
            lappend command -build $build
        }
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set job [dict create cell $cell corner $corner start [clock milliseconds]]
        set ::run::output($channel) ""
        fileevent $channel readable [list run::collect $channel $job]
        incr running
    }

    proc collect {channel job} {
        variable running
        variable failed
        variable times
        variable output
        append output($channel) [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        set seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
        set name "[dict get $job cell] [dict get $job corner]"
        set text [string trim $output($channel)]
        unset output($channel)
        if {$status} {
            puts [format "%-8s %-14s %6.1f s  FAILED" [dict get $job cell] [dict get $job corner] $seconds]
            foreach line [split $text \n] {
                puts "    $line"
            }
            lappend failed $name
        } else {
            puts [format "%-8s %-14s %6.1f s  ok" [dict get $job cell] [dict get $job corner] $seconds]
            lappend times $name $seconds
        }
        flush stdout
        incr running -1
    }

    proc main {arguments} {
        variable running
        variable failed
        variable times

        variable build
        variable root

        # The kit's cells keep their data apart, so that the library's
        # Liberty never meets them.
        set table $::cells::table
        set build {}
        if {[lindex $arguments 0] eq "-kit"} {
            set arguments [lrange $arguments 1 end]
            set table $::cells::kit
            set build [file join $root build reference char]
        }

        set corners $arguments
        if {![llength $corners]} {
            set corners [dict keys $::grid::corners]
        }
        foreach corner $corners {
            if {![dict exists $::grid::corners $corner]} {
                error "unknown corner $corner (known: [join [dict keys $::grid::corners]])"
            }
        }
        set limit [limit]
        set cells [dict keys $table]
        extract $cells

        set queue {}
        foreach corner $corners {
            foreach cell $cells {
                lappend queue $cell $corner
            }
        }
        set total [expr {[llength $queue] / 2}]
        puts "characterising $total runs, at most $limit at a time"
        set begin [clock milliseconds]

        while {[llength $queue] || $running} {
            while {[llength $queue] && $running < $limit} {
                set queue [lassign $queue cell corner]
                start $cell $corner
            }
            vwait run::running
        }

        set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
        if {[llength $times]} {
            set slowest [tcl::mathfunc::max {*}[dict values $times]]
            puts [format "%d of %d runs ok in %.1f s, the slowest %.1f s" \
                      [dict size $times] $total $seconds $slowest]
        }
        if {[llength $failed]} {
            puts "failed: [join $failed {, }]"
            return 1
        }
        return 0
    }
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run::main $argv} code]} {
        puts stderr "run.tcl: $code"
        exit 1
    }
    exit $code
}
