# ======================================================================
# benchrun.tcl    bench runs for the bench tests
# ======================================================================

# Each run loads the kit's models for some seconds, so independent runs
# are started two at a time, each in a run folder of its own.
proc start {args} {
    return [open |[list $::bench_run {*}$args 2>@1] r]
}

# Returns the exit code and the whole output, one line each.
proc finish {pipe} {
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return "$code\n$output"
}

proc bench {args} {
    return [finish [start {*}$args]]
}

proc figures {run} {
    set output [join [lassign [split $run \n] code] \n]
    if {$code != 0} {
        error "deck failed with exit code $code:\n$output"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc figure {run name} {
    set values [figures $run]
    if {![dict exists $values $name]} {
        error "no figure $name among [dict keys $values]"
    }
    return [dict get $values $name]
}
