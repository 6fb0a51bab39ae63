#!/usr/bin/env tclsh
# ======================================================================
# compare.tcl    our cells against the kit's at the reference point
# ======================================================================

source [file join [file dirname [file normalize [info script]]] libread.tcl]
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval compare {

    namespace import ::libread::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # reference point, the kit's own
    variable slew 0.059
    variable load 0.009

    # Share of the load's C V^2 that each Liberty takes off the supply
    # energy of a rising and of a falling output.
    variable conventions {
        whole {rise 1.0 fall 0.0
               text "takes the whole of C V^2 off the supply energy of a rise and nothing off a fall"}
        half  {rise 0.5 fall 0.5
               text "takes half of C V^2 off the supply energy of each edge"}
    }
    variable ours_convention whole
    variable kit_convention  half

    # Each arc edge lists its candidate when conditions, each with the
    # wiring it stands for. The slowest candidate is taken.
    variable pairs {
        inv_1 {
            ours {cell inv_1 output Y related A
                  rise {{} {}}
                  fall {{} {}}}
            kit  {cell sky130_fd_sc_hs__inv_1 output Y related A
                  rise {{} {}}
                  fall {{} {}}}
        }
        c2_1 {
            ours {cell c2_1 output Y related A
                  rise {B {}}
                  fall {!B {}}}
            kit  {cell sky130_fd_sc_hs__maj3_1 output X related A
                  rise {B&!C {C tied to X} !B&C {B tied to X}}
                  fall {!B&C {C tied to X} B&!C {B tied to X}}}
        }
    }
}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc compare::fail {message} {
    return -code error -errorcode {COMPARE FAIL} $message
}

proc compare::shown {path} {
    variable root
    set path [file normalize $path]
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set flow [file normalize $::env(FLOW_HOME)]
        if {[string first $flow/ $path] == 0} {
            return "\$FLOW_HOME/[string range $path [string length $flow/] end]"
        }
    }
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc compare::name_of {group} {
    return [lindex [dict get $group names] 0]
}

# ----------------------------------------------------------------------
# when conditions
# ----------------------------------------------------------------------
# Liberty's forms: ! for not, & * or a space for and, | + for or, ^ for
# exclusive or. The postfix ' is refused.
proc compare::holds {expression levels where} {
    set script ""
    set last ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $expression] {
        if {[regexp {^[A-Za-z_01]} $token]} {
            if {$token in {0 1}} {
                set value $token
            } elseif {[dict exists $levels $token]} {
                set value [dict get $levels $token]
            } else {
                fail "$where: when '$expression' names $token, which is no input of the cell"
            }
            if {$last eq "operand"} {
                append script "&& "
            }
            append script "$value "
            set last operand
            continue
        }
        switch -- $token {
            ! - ( {
                if {$last eq "operand"} {
                    append script "&& "
                }
                append script "$token "
                set last operator
            }
            ) {
                append script ") "
                set last operand
            }
            & - * {
                append script "&& "
                set last operator
            }
            | - + {
                append script "|| "
                set last operator
            }
            ^ {
                append script "^ "
                set last operator
            }
            default {
                fail "$where: cannot read '$token' in the when '$expression'"
            }
        }
    }
    if {[string trim $script] eq ""} {
        return 1
    }
    if {[catch {expr "!!($script)"} value]} {
        fail "$where: cannot read the when '$expression'"
    }
    return $value
}

proc compare::vectors {pins} {
    return [::char::vectors $pins]
}

# 1 where outer holds wherever inner does, and 0 otherwise.
proc compare::covers {outer inner inputs where} {
    set met 0
    foreach vector [vectors $inputs] {
        if {[holds $inner $vector $where]} {
            set met 1
            if {![holds $outer $vector $where]} {
                return 0
            }
        }
    }
    if {!$met} {
        fail "$where: the when '$inner' never holds"
    }
    return 1
}

proc compare::same {first second inputs where} {
    expr {[covers $first $second $inputs $where] && [covers $second $first $inputs $where]}
}

# ----------------------------------------------------------------------
# one cell of one Liberty
# ----------------------------------------------------------------------
proc compare::voltage {library path} {
    if {[string tolower [attribute $library voltage_unit]] ne "1v"} {
        fail "$path: voltage_unit is '[attribute $library voltage_unit]', not 1V"
    }
    set conditions [named $library operating_conditions [attribute $library default_operating_conditions]]
    set volts [expr {$conditions eq "" ? [attribute $library nom_voltage] : [attribute $conditions voltage]}]
    if {![string is double -strict $volts] || $volts <= 0} {
        fail "$path: no supply voltage in the default operating conditions or nom_voltage"
    }
    return $volts
}

# Delay and slew thresholds, which must be the same for both edges and
# in both files for their figures to compare.
proc compare::thresholds {library path} {
    set levels {}
    foreach {key names} {
        input  {input_threshold_pct_rise input_threshold_pct_fall}
        output {output_threshold_pct_rise output_threshold_pct_fall}
        lower  {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
        upper  {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
        derate {slew_derate_from_library}
    } {
        set values {}
        foreach name $names {
            set value [attribute $library $name]
            if {![string is double -strict $value]} {
                fail "$path: $name is '$value', not a number"
            }
            lappend values [expr {double($value)}]
        }
        if {[llength [lsort -unique $values]] != 1} {
            fail "$path: [join $names { and }] differ"
        }
        dict set levels $key [format %g [lindex $values 0]]
    }
    return $levels
}

proc compare::at_reference {library group where} {
    variable slew
    variable load
    lassign [table $library $group $where] slews loads rows
    if {[catch {interpolate $slews $loads $rows $slew $load} value]} {
        fail "$where: $value"
    }
    return $value
}

# The group of the given kind, which must be there exactly once.
proc compare::single {group kind where} {
    set found [groups $group $kind]
    if {[llength $found] != 1} {
        fail "$where has [llength $found] $kind groups, not one"
    }
    return [lindex $found 0]
}

# Figures of one edge of the arc, at the slowest of its candidate when
# conditions. Transition and energy come from the same candidate.
proc compare::edge {library cell spec edge where} {
    set output  [dict get $spec output]
    set related [dict get $spec related]
    set pin [named $cell pin $output]
    if {$pin eq ""} {
        fail "$where has no pin $output"
    }
    set inputs {}
    foreach group [groups $cell pin] {
        if {[attribute $group direction] eq "input"} {
            lappend inputs [name_of $group]
        }
    }

    set chosen {}
    set tried {}
    foreach {when wiring} [dict get $spec $edge] {
        set place "$where $related to $output $edge[expr {$when eq "" ? "" : " when $when"}]"

        set timings {}
        foreach timing [groups $pin timing] {
            if {[attribute $timing related_pin] eq $related && [llength [groups $timing cell_$edge]]
                && [same [attribute $timing when] $when $inputs $place]} {
                lappend timings $timing
            }
        }
        if {[llength $timings] != 1} {
            fail "$place: [llength $timings] timing groups hold this arc, not one"
        }
        set timing [lindex $timings 0]

        set powers {}
        foreach power [groups $pin internal_power] {
            if {[attribute $power related_pin] eq $related && [llength [groups $power ${edge}_power]]
                && [covers [attribute $power when] $when $inputs $place]} {
                lappend powers $power
            }
        }
        if {[llength $powers] != 1} {
            fail "$place: [llength $powers] internal_power groups hold its ${edge}_power, not one"
        }
        set energy_group [single [lindex $powers 0] ${edge}_power "$place internal_power"]

        set figures [dict create \
            when        $when \
            wiring      $wiring \
            delay       [at_reference $library [single $timing cell_$edge $place] "$place cell_$edge"] \
            transition  [at_reference $library [single $timing ${edge}_transition $place] "$place ${edge}_transition"] \
            energy      [at_reference $library $energy_group "$place ${edge}_power"] \
            table       [table $library $energy_group "$place ${edge}_power"]]
        lappend tried [list $when $wiring [dict get $figures delay]]
        if {![llength $chosen] || [dict get $figures delay] > [dict get $chosen delay]} {
            set chosen $figures
        }
    }
    if {![llength $chosen]} {
        fail "$where: no when condition is given for the $edge"
    }
    dict set chosen tried $tried
    return $chosen
}

proc compare::side {library path spec} {
    set name [dict get $spec cell]
    set cell [named $library cell $name]
    if {$cell eq ""} {
        fail "$path has no cell $name"
    }
    set figures {}
    foreach edge {rise fall} {
        dict set figures $edge [edge $library $cell $spec $edge "$name:"]
    }
    return $figures
}

# ----------------------------------------------------------------------
# energy conventions
# ----------------------------------------------------------------------
# Rise energy less fall energy grows with the load by the declared share
# of C V^2 (one for the kit's halves, none for the characteriser's whole
# C V^2 off the rise). The growth is read across each table's full load
# range at the reference slew.
proc compare::load_share {rise fall vdd} {
    variable slew
    set slopes {}
    foreach table [list $rise $fall] {
        lassign $table slews loads rows
        set low  [lindex $loads 0]
        set high [lindex $loads end]
        set first [interpolate $slews $loads $rows $slew $low]
        set last  [interpolate $slews $loads $rows $slew $high]
        lappend slopes [expr {($last - $first) / double($high - $low)}]
    }
    lassign $slopes rising falling
    return [expr {($rising - $falling) / ($vdd * $vdd)}]
}

proc compare::internal {figures convention vdd where} {
    variable conventions
    variable load
    set shares [dict get $conventions $convention]
    set expected [expr {1.0 - [dict get $shares rise] + [dict get $shares fall]}]
    set share [load_share [dict get $figures rise table] [dict get $figures fall table] $vdd]
    if {abs($share - $expected) > 0.2} {
        fail [format "%s: rise less fall energy grows by %.3f C V^2 with the load, where the %s convention gives %.1f" \
                  $where $share $convention $expected]
    }
    set switched [expr {$load * $vdd * $vdd}]
    return [dict create \
        rise [expr {[dict get $figures rise energy] - (1.0 - [dict get $shares rise]) * $switched}] \
        fall [expr {[dict get $figures fall energy] + [dict get $shares fall] * $switched}]]
}

# ----------------------------------------------------------------------
# page
# ----------------------------------------------------------------------
proc compare::rst_table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    set number 0
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
        if {$number == 0} {
            lappend lines $rule
        }
        incr number
    }
    lappend lines $rule
    return [join $lines \n]
}

proc compare::ps {value} {
    format %.1f [expr {1e3 * $value}]
}

proc compare::fj {value} {
    format %.2f [expr {1e3 * $value + 0.0}]
}

# Candidate when conditions of an edge, for the notes under the table.
proc compare::choice {figures edge} {
    set chosen [dict get $figures $edge]
    set others {}
    foreach tried [dict get $chosen tried] {
        lassign $tried when wiring delay
        if {$when ne [dict get $chosen when]} {
            lappend others "[ps $delay] ps when $when ($wiring)"
        }
    }
    set text "the $edge when [dict get $chosen when] ([dict get $chosen wiring]), [ps [dict get $chosen delay]] ps"
    if {[llength $others]} {
        append text " against [join $others {, }]"
    }
    return $text
}

proc compare::page {pair ours kit ours_path kit_path vdd levels} {
    variable slew
    variable load
    variable pairs
    variable ours_convention
    variable kit_convention
    set ours_spec [dict get $pairs $pair ours]
    set kit_spec  [dict get $pairs $pair kit]
    set ours_name [dict get $ours_spec cell]
    set kit_name  [dict get $kit_spec cell]
    set ours_energy [internal $ours $ours_convention $vdd "[shown $ours_path] $ours_name"]
    set kit_energy  [internal $kit $kit_convention $vdd "[shown $kit_path] $kit_name"]

    set lines [list \
        ".. Generated by char/compare.tcl from [shown $ours_path] and" \
        "   [shown $kit_path]," \
        "   at an input slew of $slew ns and a load of $load pF; do not edit." \
        "   Run tclsh char/compare.tcl, with no arguments, to make it again." \
        "" \
        "..  ====================================================================" \
        "..  ${pair}_timing.rst    $ours_name against the kit's $kit_name" \
        "..  ====================================================================" \
        ""]

    set ours_arc "[dict get $ours_spec related] to [dict get $ours_spec output]"
    set kit_arc  "[dict get $kit_spec related] to [dict get $kit_spec output]"
    set rows [list [list figure unit "$ours_name, $ours_arc" "$kit_name, $kit_arc"]]
    foreach key {delay transition} {
        foreach edge {rise fall} {
            lappend rows [list "$edge $key" ps [ps [dict get $ours $edge $key]] [ps [dict get $kit $edge $key]]]
        }
    }
    foreach edge {rise fall} {
        lappend rows [list "$edge energy" fJ [fj [dict get $ours_energy $edge]] [fj [dict get $kit_energy $edge]]]
    }
    lappend lines [rst_table $rows] ""

    # arcs taken
    set notes {}
    set conditional 0
    foreach edge {rise fall} {
        if {[dict get $ours $edge when] ne ""} {
            set conditional 1
        }
    }
    if {$conditional} {
        lappend notes "The $ours_name figures are its $ours_arc arc when [dict get $ours rise when]\
            for the rise and when [dict get $ours fall when] for the fall."
    }
    if {[llength [dict get $kit rise tried]] > 1 || [llength [dict get $kit fall tried]] > 1} {
        set note "The $kit_name figures are its $kit_arc arc at the slower when condition\
            of each edge: [choice $kit rise], and [choice $kit fall]."
        if {[dict get $kit rise wiring] eq [dict get $kit fall wiring]} {
            append note " Both edges are slower with [dict get $kit rise wiring]."
        } else {
            append note " The slower rise and the slower fall come from different wirings,\
                so no one wiring has both."
        }
        lappend notes $note
    }

    # thresholds and energy
    lappend notes \
        "Delays run from [dict get $levels input]% of the supply at the input to\
         [dict get $levels output]% at the output, and transitions from\
         [dict get $levels lower]% to [dict get $levels upper]%. Energies are per output\
         transition and leave the load's C V^2 out of both edges."
    foreach {who name figures convention} [list \
        "Our Liberty"     $ours_name $ours $ours_convention \
        "The kit's Liberty" $kit_name $kit $kit_convention] {
        lappend notes [energy_note $who $name $figures $convention $vdd]
    }
    lappend notes \
        "A rise and a fall sum to the same energy in either convention. The script\
         checks each convention against the growth of rise less fall energy with the\
         load in the tables it reads."

    foreach note $notes {
        lappend lines [wrap [regsub -all {\s+} $note " "]] ""
    }
    return "[string trimright [join $lines \n]]\n"
}

proc compare::energy_note {who name figures convention vdd} {
    variable conventions
    variable load
    set shares [dict get $conventions $convention]
    set switched [expr {$load * $vdd * $vdd}]
    set rise [expr {(1.0 - [dict get $shares rise]) * $switched}]
    set fall [expr {[dict get $shares fall] * $switched}]
    set text "$who [dict get $shares text]."
    if {$rise == 0 && $fall == 0} {
        return "$text Its $name figures are shown as written."
    }
    append text " Its $name figures ([fj [dict get $figures rise energy]] fJ rise and\
        [fj [dict get $figures fall energy]] fJ fall as written) are moved here by\
        -[fj $rise] fJ on the rise and +[fj $fall] fJ on the fall, for C V^2 of\
        [fj $switched] fJ at $load pF and [format %.2f $vdd] V."
    return $text
}

proc compare::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 72} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
# Every page is made in memory first, so that a failed run writes none.
proc compare::main {arguments} {
    variable root
    variable pairs
    set options [dict create \
        -ours   [file join $root lib throughfifo__tt_025C_1v80.lib] \
        -kit    "" \
        -output [file join $root doc cells]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![dict exists $options $word] || ![llength $arguments]} {
            fail "usage: compare.tcl ?-ours FILE? ?-kit FILE? ?-output FOLDER?"
        }
        set arguments [lassign $arguments value]
        dict set options $word $value
    }
    set kit_path [dict get $options -kit]
    if {$kit_path eq ""} {
        if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
            fail "FLOW_HOME is not set and no -kit Liberty was given"
        }
        set kit_path [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
    }
    set ours_path [dict get $options -ours]

    set ours_cells [lmap {pair spec} $pairs {dict get $spec ours cell}]
    set kit_cells  [lmap {pair spec} $pairs {dict get $spec kit cell}]
    set ours_library [read_liberty $ours_path $ours_cells]
    set kit_library  [read_liberty $kit_path $kit_cells]
    check_units $ours_library $ours_path
    check_units $kit_library $kit_path
    set vdd [voltage $ours_library $ours_path]
    set kit_vdd [voltage $kit_library $kit_path]
    if {$kit_vdd != $vdd} {
        fail "$kit_path is at $kit_vdd V and $ours_path at $vdd V"
    }

    set levels [thresholds $ours_library $ours_path]
    if {[thresholds $kit_library $kit_path] ne $levels} {
        fail "$kit_path and $ours_path measure delays or transitions at different thresholds"
    }

    set pages {}
    dict for {pair spec} $pairs {
        set ours [side $ours_library $ours_path [dict get $spec ours]]
        set kit  [side $kit_library $kit_path [dict get $spec kit]]
        dict set pages $pair [page $pair $ours $kit $ours_path $kit_path $vdd $levels]
    }

    set folder [dict get $options -output]
    file mkdir $folder
    set written {}
    dict for {pair text} $pages {
        set path [file join $folder ${pair}_timing.rst]
        set channel [open $path.partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.partial $path
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare.tcl: $message"
        exit 1
    }
    foreach path $message {
        puts "wrote [compare::shown $path]"
    }
}
