# ======================================================================
# libread.tcl    Liberty reader and table lookup
# ======================================================================

namespace eval libread {
    namespace export read_text numbers read_liberty groups attribute named \
        check_units table constraint_table segment interpolate
}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc libread::fail {message} {
    return -code error -errorcode {LIBREAD FAIL} $message
}

proc libread::read_text {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc libread::numbers {where text} {
    set values {}
    foreach word [split $text ", \t\n"] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word] || [regexp -nocase {inf|nan} $word]} {
            fail "$where holds '$word', not a number"
        }
        lappend values $word
    }
    return $values
}

# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------
# A group is a dict of kind, names, attributes (a list of key and value
# pairs, complex ones as lists) and groups.
proc libread::read_liberty {path {cells {}}} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t\r]*\n} $text "" text
    if {[llength $cells]} {
        set text [only_cells $text $cells $path]
    }
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]

    set stack [list [dict create kind file names {} attributes {} groups {}]]
    set count [llength $tokens]
    set at 0
    while {$at < $count} {
        set word [lindex $tokens $at]
        incr at
        if {$word eq ";"} {
            continue
        }
        if {$word eq "\}"} {
            if {[llength $stack] < 2} {
                fail "$path: one \} too many"
            }
            set done [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $done
            lset stack end $parent
            continue
        }
        set next [lindex $tokens $at]
        if {$next eq ":"} {
            set value {}
            incr at
            while {$at < $count && [lindex $tokens $at] ni {; \}}} {
                lappend value [string trim [lindex $tokens $at] \"]
                incr at
            }
            set group [lindex $stack end]
            dict lappend group attributes $word [join $value " "]
            lset stack end $group
        } elseif {$next eq "("} {
            set close [lsearch -exact -start $at $tokens ")"]
            if {$close < 0} {
                fail "$path: $word ( is never closed"
            }
            set values {}
            foreach token [lrange $tokens [expr {$at + 1}] [expr {$close - 1}]] {
                if {$token ne ","} {
                    lappend values [string trim $token \"]
                }
            }
            set at [expr {$close + 1}]
            if {[lindex $tokens $at] eq "\{"} {
                incr at
                lappend stack [dict create kind $word names $values attributes {} groups {}]
            } else {
                set group [lindex $stack end]
                dict lappend group attributes $word $values
                lset stack end $group
            }
        } else {
            fail "$path: unexpected '$word' before '$next'"
        }
    }
    if {[llength $stack] != 1} {
        fail "$path is cut off: [expr {[llength $stack] - 1}] groups are not closed"
    }
    set libraries [groups [lindex $stack 0] library]
    if {[llength $libraries] != 1} {
        fail "$path does not hold exactly one library group"
    }
    return [lindex $libraries 0]
}

# The library's text up to its first cell, the named cells and a closing
# brace. A kit's Liberty runs to tens of megabytes, which the token list
# above cannot hold in reasonable time, so the unwanted cells are cut
# first.
proc libread::only_cells {text cells path} {
    set starts {}
    set first -1
    foreach {whole name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^")\s]*)"?\s*\)\s*\{} $text] {
        if {$first < 0} {
            set first [lindex $whole 0]
        }
        dict lappend starts [string range $text {*}$name] $whole
    }
    if {$first < 0} {
        fail "$path holds no cell"
    }
    set kept [string range $text 0 $first-1]
    foreach cell $cells {
        if {![dict exists $starts $cell]} {
            fail "$path has no cell $cell"
        }
        if {[llength [dict get $starts $cell]] != 1} {
            fail "$path holds the cell $cell [llength [dict get $starts $cell]] times"
        }
        lassign [lindex [dict get $starts $cell] 0] begin open
        set depth 1
        set at [expr {$open + 1}]
        while {$depth} {
            set opening [string first "\{" $text $at]
            set closing [string first "\}" $text $at]
            if {$closing < 0} {
                fail "$path is cut off inside the cell $cell"
            }
            if {$opening >= 0 && $opening < $closing} {
                incr depth
                set at [expr {$opening + 1}]
            } else {
                incr depth -1
                set at [expr {$closing + 1}]
            }
        }
        append kept [string range $text $begin $at-1] \n
    }
    return "$kept\n\}\n"
}

proc libread::groups {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc libread::attribute {group key {default ""}} {
    foreach {name value} [dict get $group attributes] {
        if {$name eq $key} {
            return $value
        }
    }
    return $default
}

proc libread::named {group kind name} {
    foreach child [groups $group $kind] {
        if {[lindex [dict get $child names] 0] eq $name} {
            return $child
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------
# Only ns and pF are read, since the reference point is stated in them.
proc libread::check_units {library path} {
    if {[string tolower [attribute $library time_unit]] ne "1ns"} {
        fail "$path: time_unit is '[attribute $library time_unit]', not 1ns"
    }
    lassign [attribute $library capacitive_load_unit] scale name
    if {![string is double -strict $scale] || $scale != 1 || [string tolower $name] ne "pf"} {
        fail "$path: capacitive_load_unit is '[attribute $library capacitive_load_unit]', not 1 pf"
    }
}

# {slews loads rows} of a delay, transition or energy table, rows by
# slew.
proc libread::table {library group where} {
    set kind [expr {[string match *_power [dict get $group kind]] ? "power_lut_template" : "lu_table_template"}]
    set template [named $library $kind [lindex [dict get $group names] 0]]
    if {$template eq ""} {
        fail "$where: no $kind [lindex [dict get $group names] 0]"
    }
    set axes {}
    foreach at {1 2} {
        set variable [attribute $template variable_$at]
        set index [attribute $group index_$at]
        if {$index eq ""} {
            set index [attribute $template index_$at]
        }
        switch -- $variable {
            input_net_transition -
            input_transition_time        {dict set axes slew [numbers "$where index_$at" [join $index ,]]}
            total_output_net_capacitance {dict set axes load [numbers "$where index_$at" [join $index ,]]}
            default {fail "$where: variable_$at is '$variable', not a slew or a load"}
        }
    }
    if {[dict size $axes] != 2} {
        fail "$where: the table is not over slew and load"
    }
    set slews [dict get $axes slew]
    set loads [dict get $axes load]
    set rows {}
    foreach row [attribute $group values] {
        lappend rows [numbers "$where values" $row]
    }
    if {[attribute $template variable_1] ni {input_net_transition input_transition_time}} {
        set turned {}
        for {set column 0} {$column < [llength $slews]} {incr column} {
            lappend turned [lmap row $rows {lindex $row $column}]
        }
        set rows $turned
    }
    if {[llength $rows] != [llength $slews]} {
        fail "$where: [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            fail "$where: a row of [llength $row] entries for [llength $loads] loads"
        }
    }
    return [list $slews $loads $rows]
}

# {constrained related rows} of a setup or hold table, rows by the
# constrained pin's slew.
proc libread::constraint_table {library group where} {
    set name [lindex [dict get $group names] 0]
    set template [named $library lu_table_template $name]
    if {$template eq ""} {
        fail "$where: no lu_table_template $name"
    }
    set axes {}
    foreach at {1 2} {
        set variable [attribute $template variable_$at]
        set index [attribute $group index_$at]
        if {$index eq ""} {
            set index [attribute $template index_$at]
        }
        switch -- $variable {
            constrained_pin_transition {dict set axes constrained [numbers "$where index_$at" [join $index ,]]}
            related_pin_transition     {dict set axes related [numbers "$where index_$at" [join $index ,]]}
            default {fail "$where: variable_$at is '$variable', not a constrained or related pin's slew"}
        }
    }
    if {[dict size $axes] != 2} {
        fail "$where: the table is not over both pins' slews"
    }
    set constrained [dict get $axes constrained]
    set related [dict get $axes related]
    set rows {}
    foreach row [attribute $group values] {
        lappend rows [numbers "$where values" $row]
    }
    if {[attribute $template variable_1] ne "constrained_pin_transition"} {
        set turned {}
        for {set column 0} {$column < [llength $constrained]} {incr column} {
            lappend turned [lmap row $rows {lindex $row $column}]
        }
        set rows $turned
    }
    if {[llength $rows] != [llength $constrained]} {
        fail "$where: [llength $rows] rows for [llength $constrained] slews of the constrained pin"
    }
    foreach row $rows {
        if {[llength $row] != [llength $related]} {
            fail "$where: a row of [llength $row] entries for [llength $related] slews of the related pin"
        }
    }
    return [list $constrained $related $rows]
}

# {lower index, fraction} of the value along an axis that holds it.
proc libread::segment {axis value name} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        fail "the $name axis '$axis' has fewer than two points"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        set low  [expr {double([lindex $axis 0])}]
        set high [expr {double([lindex $axis end])}]
        fail "the reference $name $value lies outside the table's $low to $high"
    }
    for {set at 0} {$at < $last - 1} {incr at} {
        if {$value <= [lindex $axis $at+1]} {
            break
        }
    }
    set low  [lindex $axis $at]
    set high [lindex $axis $at+1]
    return [list $at [expr {($value - $low) / double($high - $low)}]]
}

proc libread::interpolate {slews loads rows slew load} {
    lassign [segment $slews $slew slew] row across
    lassign [segment $loads $load load] column along
    set values {}
    foreach at [list $row [expr {$row + 1}]] {
        set low  [lindex $rows $at $column]
        set high [lindex $rows $at $column+1]
        lappend values [expr {$low + ($high - $low) * $along}]
    }
    lassign $values low high
    return [expr {$low + ($high - $low) * $across}]
}
