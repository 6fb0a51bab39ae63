#!/usr/bin/env tclsh
# ======================================================================
# verilog.tcl    timed Verilog models from the typical Liberty
# ======================================================================

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval verilog {

    namespace import ::libread::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # reference point of every path delay
    variable slew 0.059
    variable load 0.009
}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc verilog::fail {message} {
    return -code error -errorcode {VERILOG FAIL} $message
}

proc verilog::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ----------------------------------------------------------------------
# Verilog text
# ----------------------------------------------------------------------
# Liberty's ! & | ^ and parentheses read the same in Verilog. Its other
# forms (space or * for and, + for or, postfix ') are turned or refused.
proc verilog::condition {when ports where} {
    set text [string map {* & + |} $when]
    set tokens [regexp -all -inline {[A-Za-z_]\w*|[!&|^()]|\S} $text]
    set last ""
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $ports} {
                fail "$where: when '$when' names $token, which is no port of the model"
            }
            if {$last eq "name" || $last eq ")"} {
                fail "$where: when '$when' joins terms by a space; write & between them"
            }
            set last name
        } elseif {$token in {! & | ^ ( )}} {
            if {$token in {! (} && $last in {name )}} {
                fail "$where: when '$when' joins terms by a space; write & between them"
            }
            set last $token
        } else {
            fail "$where: when '$when' holds '$token', which has no Verilog form here"
        }
    }
    return [join $tokens ""]
}

proc verilog::delay {value where} {
    set text [format %.3f $value]
    if {$text <= 0} {
        fail "$where: the delay $value ns is zero or less at the reference point"
    }
    return $text
}

# Each timing group of an output gives one path: unconditional where it
# has no when, and an if path otherwise.
proc verilog::paths {library cell ports where} {
    variable slew
    variable load
    set found {}
    foreach pin [groups $cell pin] {
        set output [lindex [dict get $pin names] 0]
        foreach timing [groups $pin timing] {
            set related [attribute $timing related_pin]
            set when    [string trim [attribute $timing when]]
            set type    [attribute $timing timing_type combinational]
            set place   "$where $related to $output[expr {$when eq "" ? "" : " when $when"}]"
            if {[regexp {^(setup|hold)_(rising|falling)$} $type]} {
                continue
            }
            if {$type ni {combinational rising_edge falling_edge}} {
                fail "$place: timing_type '$type' has no path form here"
            }
            if {[llength $related] != 1} {
                fail "$place: related_pin '$related' is not one pin"
            }
            foreach name [list $related $output] {
                if {$name ni $ports} {
                    fail "$place: $name is no port of the model"
                }
            }
            set edges {}
            foreach edge {rise fall} {
                set group [lindex [groups $timing cell_$edge] 0]
                if {$group ne ""} {
                    lassign [table $library $group "$place cell_$edge"] slews loads rows
                    if {[catch {interpolate $slews $loads $rows $slew $load} value]} {
                        fail "$place cell_$edge: $value"
                    }
                    dict set edges $edge [delay $value "$place cell_$edge"]
                }
            }
            if {![dict size $edges]} {
                fail "$place has neither cell_rise nor cell_fall"
            }
            set guard [expr {$when eq "" ? "" : "if ([condition $when $ports $place])"}]
            set source $related
            if {$type ne "combinational"} {
                set source "[expr {$type eq "rising_edge" ? "posedge" : "negedge"} ] $related"
                set latch [lindex [groups $cell latch] 0]
                set data [string trim [attribute $latch data_in]]
                if {$latch eq "" || $data ni $ports} {
                    fail "$place: an edge path needs the latch group's data_in among the model's ports"
                }
                set output "$output +: $data"
            }
            lappend found [list $guard $source $output $edges]
        }
    }

    # A path with one output edge cannot make the other. Where the same
    # pins also have a path with no condition, both are active together
    # and a simulator takes the lesser delay. A conditional path then
    # takes the other path's own delay for its missing edge, and the path
    # with no condition takes, for its missing edge, the greatest of its
    # other edge and that edge of the conditional paths, so that it
    # never undercuts them. Otherwise the one edge fills both places.
    set open {}
    set guarded {}
    foreach path $found {
        lassign $path guard related output edges
        set key [list $related $output]
        if {$guard eq ""} {
            dict set open $key $edges
            continue
        }
        dict for {edge value} $edges {
            if {![dict exists $guarded $key $edge] || $value > [dict get $guarded $key $edge]} {
                dict set guarded $key $edge $value
            }
        }
    }
    set paths {}
    foreach path $found {
        lassign $path guard related output edges
        set key [list $related $output]
        set single [expr {[dict size $edges] == 1}]
        set lent 0
        foreach {edge other} {rise fall fall rise} {
            if {[dict exists $edges $edge]} {
                continue
            }
            set value [dict get $edges $other]
            if {$guard ne "" && [dict exists $open $key $edge]} {
                set value [dict get $open $key $edge]
                set lent 1
            } elseif {$guard eq "" && [dict exists $guarded $key $edge]
                      && [dict get $guarded $key $edge] > $value} {
                set value [dict get $guarded $key $edge]
                set lent 1
            }
            dict set edges $edge $value
        }
        set sink [expr {[string match "* +: *" $output] ? "($output)" : $output}]
        lappend paths [list $guard "($related => $sink)" \
                           "([dict get $edges rise], [dict get $edges fall])" $single $lent]
    }
    return $paths
}

# Each setup group with its hold group of the same pins, type and edge
# gives one $setuphold at the reference slew of both pins.
proc verilog::checks {library cell ports where} {
    variable slew
    set found {}
    foreach pin [groups $cell pin] {
        set constrained [lindex [dict get $pin names] 0]
        foreach timing [groups $pin timing] {
            set type [attribute $timing timing_type]
            if {![regexp {^(setup|hold)_(rising|falling)$} $type -> kind related_edge]} {
                continue
            }
            set related [attribute $timing related_pin]
            set place "$where $constrained $type against $related"
            foreach name [list $related $constrained] {
                if {$name ni $ports} {
                    fail "$place: $name is no port of the model"
                }
            }
            foreach edge {rise fall} {
                set group [lindex [groups $timing ${edge}_constraint] 0]
                if {$group eq ""} {
                    continue
                }
                lassign [constraint_table $library $group "$place ${edge}_constraint"] pin_slews related_slews rows
                if {[catch {interpolate $pin_slews $related_slews $rows $slew $slew} value]} {
                    fail "$place ${edge}_constraint: $value"
                }
                dict set found [list $related $related_edge $constrained $edge] $kind [format %.3f $value]
            }
        }
    }
    set lines {}
    dict for {key limits} $found {
        lassign $key related related_edge constrained edge
        foreach kind {setup hold} {
            if {![dict exists $limits $kind]} {
                fail "$where $constrained $edge against $related: a $kind table is missing beside its [dict keys $limits] table"
            }
        }
        set clock "[expr {$related_edge eq "rising" ? "posedge" : "negedge"}] $related"
        set data "[expr {$edge eq "rise" ? "posedge" : "negedge"}] $constrained"
        lappend lines "\$setuphold($clock, $data, [dict get $limits setup], [dict get $limits hold]);"
    }
    return $lines
}

proc verilog::specify_block {paths {checks {}}} {
    set width 0
    foreach path $paths {
        set width [expr {max($width, [string length [lindex $path 0]])}]
    }
    set lines [list "    specify"]
    foreach path $paths {
        lassign $path guard pins delays
        set head [expr {$width ? [format "%-*s " $width $guard] : ""}]
        lappend lines "        $head$pins = $delays;"
    }
    foreach check $checks {
        lappend lines "        $check"
    }
    lappend lines "    endspecify"
    return [join $lines \n]
}

# {ports, start of endmodule} of the named module in the source.
proc verilog::module_of {text name path} {
    if {![regexp -indices "\\mmodule\\s+$name\\M" $text start]} {
        fail "$path has no module $name"
    }
    set header_end [string first ";" $text [lindex $start 1]]
    if {![regexp -indices -start [lindex $start 1] {\mendmodule\M} $text finish] || $header_end < 0} {
        fail "$path: module $name has no end"
    }
    set header [string range $text [lindex $start 1]+1 $header_end]
    set ports {}
    foreach word [regexp -all -inline {[A-Za-z_]\w*} $header] {
        if {$word ni {input output inout wire reg logic signed}} {
            lappend ports $word
        }
    }
    return [list $ports [lindex $finish 0]]
}

proc verilog::model {library cell_name source library_path} {
    variable slew
    variable load
    set cell [named $library cell $cell_name]
    if {$cell eq ""} {
        fail "$library_path has no cell $cell_name"
    }
    set text [read_text $source]
    if {![regexp {`timescale\s+1\s*ns\s*/\s*1\s*ps} $text]} {
        fail "$source does not set `timescale 1ns / 1ps, in which the delays are written"
    }
    lassign [module_of $text $cell_name $source] ports finish
    set paths [paths $library $cell $ports "$cell_name:"]
    set checks [checks $library $cell $ports "$cell_name:"]

    set timed   [expr {[llength $paths] > 0}]
    set outputs 0
    foreach pin [groups $cell pin] {
        if {[attribute $pin direction] eq "output"} {
            incr outputs
        }
    }
    if {$outputs && !$timed} {
        fail "$cell_name has outputs and no timing arc in $library_path"
    }

    set notice [list \
        "// Generated by char/verilog.tcl from [shown $source] and the typical" \
        "// Liberty [shown $library_path]; do not edit." \
        "// Path delays are the Liberty's cell_rise and cell_fall tables," \
        "// interpolated bilinearly at an input slew of $slew ns and a load of" \
        "// $load pF."]
    if {[lsearch -index 3 $paths 1] >= 0} {
        lappend notice \
            "// A path whose Liberty arc has one output edge only gives that edge's" \
            "// delay for both."
    }
    if {[lsearch -index 4 $paths 1] >= 0} {
        set notice [lrange $notice 0 end-1]
        lappend notice \
            "// delay for both. Where the same pins also have a path with no" \
            "// condition, a conditional path takes that path's delay for its" \
            "// other edge, and the path with no condition takes the greater of" \
            "// its own and the conditional paths' delays for its other edge."
    }
    if {[llength $checks]} {
        lappend notice \
            "// Setup and hold limits are the Liberty's constraint tables at a slew" \
            "// of $slew ns on both pins."
    }
    if {!$timed} {
        lappend notice "// $cell_name has no timing arc, so the model has no specify block."
        return "[join $notice \n]\n$text"
    }
    set before [string trimright [string range $text 0 $finish-1]]
    set after  [string range $text $finish end]
    return "[join $notice \n]\n$before\n\n[specify_block $paths $checks]\n\n$after"
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
# Every model is made in memory first. A failed run writes none and
# removes older ones of the same cells, which would no longer match.
proc verilog::main {arguments} {
    variable root
    set options [dict create \
        -lib    [file join $root build lib throughfifo__tt_025C_1v80.lib] \
        -models [file join $root cells] \
        -output [file join $root build verilog]]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || ![llength $arguments]} {
                fail "usage: verilog.tcl ?-lib FILE? ?-models FOLDER? ?-output FOLDER? ?CELL ...?"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend cells $word
        }
    }
    set path [dict get $options -lib]

    set models {}
    set failed [catch {
        set library [read_liberty $path]
        check_units $library $path
        if {![llength $cells]} {
            set cells [lmap group [groups $library cell] {lindex [dict get $group names] 0}]
        }
        foreach cell $cells {
            set source [file join [dict get $options -models] $cell $cell.v]
            dict set models $cell [model $library $cell $source $path]
        }
    } message details]
    if {$failed} {
        foreach cell $cells {
            file delete -force [file join [dict get $options -output] $cell.v]
        }
        return -options $details $message
    }

    file mkdir [dict get $options -output]
    set written {}
    dict for {cell text} $models {
        set output [file join [dict get $options -output] $cell.v]
        set channel [open $output.partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $output.partial $output
        lappend written $output
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
    foreach path $message {
        puts "wrote $path"
    }
}
