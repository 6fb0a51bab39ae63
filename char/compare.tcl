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

    # The C-element's last input, which its cycle energy is taken for
    variable last A

    # Each edge lists its candidate arcs as related pin, when condition and
    # fed-back pin. The slowest candidate is taken.
    #
    # Users build a C-element from maj3_1 with X fed back to B or to C.
    # Each wiring loads X with its fed-back pin on top of the reference
    # load, and leaves out the arcs of that pin, which only follows X.
    # A held pin stays high through the cycle, so its own energy is left
    # out of the cycle's sum.
    variable pairs {
        inv_1 {
            ours {cell inv_1 output Y
                  rise {{A {} {}}}
                  fall {{A {} {}}}}
            kit  {cell sky130_fd_sc_hs__inv_1 output Y
                  rise {{A {} {}}}
                  fall {{A {} {}}}}
        }
        c2_1 {
            ours {cell c2_1 output Y
                  rise {{A B {}} {B A {}}}
                  fall {{A !B {}} {B !A {}}}}
            kit  {cell sky130_fd_sc_hs__maj3_1 output X
                  rise {{A !B&C B} {C A&!B B} {A B&!C C} {B A&!C C}}
                  fall {{A B&!C B} {C !A&B B} {A !B&C C} {B !A&C C}}}
        }
        c2rn_1 {
            ours {cell c2rn_1 output Y held {RN}
                  rise {{A B&RN {}} {B A&RN {}}}
                  fall {{A !B&RN {}} {B !A&RN {}}}}
            kit  {cell sky130_fd_sc_hs__maj3_1 output X
                  rise {{A !B&C B} {C A&!B B} {A B&!C C} {B A&!C C}}
                  fall {{A B&!C B} {C !A&B B} {A !B&C C} {B !A&C C}}}
        }
    }

    # Latches are compared on their D and enable arcs, setup and hold of
    # D against the falling enable, and two cycles: D rising and falling
    # with the enable high, and the enable rising and falling with D at
    # Q's level, so that Q holds.
    variable latches {
        lat_1 {
            ours {cell lat_1 data D enable G output Q}
            kit  {cell sky130_fd_sc_hs__dlxtp_1 data D enable GATE output Q}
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

proc compare::at_point {library group where slew load} {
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

proc compare::inputs {cell} {
    set inputs {}
    foreach group [groups $cell pin] {
        if {[attribute $group direction] eq "input"} {
            lappend inputs [name_of $group]
        }
    }
    return $inputs
}

proc compare::pin_capacitance {cell pin where} {
    set group [named $cell pin $pin]
    if {$group eq ""} {
        fail "$where: no pin $pin to feed back"
    }
    set value [attribute $group capacitance]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$where: the capacitance of pin $pin is '$value', not a positive number"
    }
    return $value
}

# Energy of an input pin's own internal_power, scalar or over the input
# slew alone.
proc compare::pin_energy {library cell pin edge slew where} {
    set group [named $cell pin $pin]
    if {$group eq ""} {
        fail "$where has no pin $pin"
    }
    set place "$where $pin $edge"
    set powers {}
    foreach power [groups $group internal_power] {
        if {[llength [groups $power ${edge}_power]]} {
            lappend powers $power
        }
    }
    if {[llength $powers] != 1} {
        fail "$place: [llength $powers] internal_power groups hold its ${edge}_power, not one"
    }
    set energy [single [lindex $powers 0] ${edge}_power "$place internal_power"]
    set values [numbers "$place ${edge}_power values" [join [attribute $energy values] ,]]
    set name [name_of $energy]
    if {$name eq "scalar"} {
        if {[llength $values] != 1} {
            fail "$place ${edge}_power: a scalar of [llength $values] entries"
        }
        return [lindex $values 0]
    }

    set template [named $library power_lut_template $name]
    if {$template eq ""} {
        fail "$place ${edge}_power: no power_lut_template $name"
    }
    if {[attribute $template variable_1] ne "input_transition_time" || [attribute $template variable_2] ne ""} {
        fail "$place ${edge}_power: the table is not over the input slew alone"
    }
    set index [attribute $energy index_1]
    if {$index eq ""} {
        set index [attribute $template index_1]
    }
    set slews [numbers "$place ${edge}_power index_1" [join $index ,]]
    if {[llength $values] != [llength $slews]} {
        fail "$place ${edge}_power: [llength $values] entries for [llength $slews] slews"
    }
    if {[catch {segment $slews $slew slew} found]} {
        fail "$place ${edge}_power: $found"
    }
    lassign $found at fraction
    set low  [lindex $values $at]
    set high [lindex $values $at+1]
    return [expr {$low + ($high - $low) * $fraction}]
}

# Figures of one candidate arc. A fed-back pin must sit at the output's
# level before the edge, and adds its capacitance to the load.
proc compare::arc {library cell spec edge candidate inputs where} {
    variable slew
    variable load
    lassign $candidate related when fed_back
    set output [dict get $spec output]
    set pin [named $cell pin $output]
    if {$pin eq ""} {
        fail "$where has no pin $output"
    }
    set place "$where $related to $output $edge[expr {$when eq "" ? "" : " when $when"}]"

    set total $load
    set wiring ""
    if {$fed_back ne ""} {
        set wiring "$fed_back tied to $output"
        if {$related eq $fed_back} {
            fail "$place: $fed_back is fed back, so it has no arc of its own"
        }
        set before [expr {$edge eq "rise" ? "!$fed_back" : $fed_back}]
        if {![covers $before $when $inputs $place]} {
            fail "$place: the when does not hold $fed_back at $output's level before the $edge, so it is no arc with $wiring"
        }
        set total [expr {$load + [pin_capacitance $cell $fed_back $place]}]
    }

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

    set delay_group      [single $timing cell_$edge $place]
    set transition_group [single $timing ${edge}_transition $place]
    return [dict create \
        related     $related \
        output      $output \
        when        $when \
        fed_back    $fed_back \
        wiring      $wiring \
        load        $total \
        delay       [at_point $library $delay_group "$place cell_$edge" $slew $total] \
        transition  [at_point $library $transition_group "$place ${edge}_transition" $slew $total] \
        energy      [at_point $library $energy_group "$place ${edge}_power" $slew $total] \
        table       [table $library $energy_group "$place ${edge}_power"]]
}

# Figures of one edge at its slowest candidate arc, with every candidate
# kept under tried.
proc compare::edge {library cell spec edge where} {
    set inputs [inputs $cell]
    set chosen {}
    set tried {}
    foreach candidate [dict get $spec $edge] {
        set figures [arc $library $cell $spec $edge $candidate $inputs $where]
        lappend tried $figures
        if {![llength $chosen] || [dict get $figures delay] > [dict get $chosen delay]} {
            set chosen $figures
        }
    }
    if {![llength $chosen]} {
        fail "$where: no arc is given for the $edge"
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
# energy per cycle
# ----------------------------------------------------------------------
# The other inputs rise, then the last input, and all fall again in the
# same order, so the output follows the last input both ways. Each
# wiring is summed on its own and the largest sum is taken.
proc compare::cycle {library path spec figures convention vdd} {
    variable last
    variable slew
    variable conventions
    set name [dict get $spec cell]
    set cell [named $library cell $name]
    if {$cell eq ""} {
        fail "$path has no cell $name"
    }
    set where "$name cycle:"
    set shares [dict get $conventions $convention]
    set held [expr {[dict exists $spec held] ? [dict get $spec held] : {}}]
    foreach pin $held {
        if {$pin ni [inputs $cell]} {
            fail "$where the held pin $pin is no input of $name"
        }
    }

    set wirings {}
    foreach tried [dict get $figures rise tried] {
        if {[dict get $tried fed_back] ni $wirings} {
            lappend wirings [dict get $tried fed_back]
        }
    }

    set sums {}
    foreach fed_back $wirings {
        set arcs {}
        foreach edge {rise fall} {
            set found {}
            foreach tried [dict get $figures $edge tried] {
                if {[dict get $tried related] eq $last && [dict get $tried fed_back] eq $fed_back} {
                    lappend found $tried
                }
            }
            if {[llength $found] != 1} {
                fail "$where [llength $found] $last arcs of the $edge[expr {$fed_back eq "" ? "" : " with $fed_back fed back"}], not one"
            }
            dict set arcs $edge [lindex $found 0]
        }
        set load [dict get $arcs rise load]
        set switched [expr {$load * $vdd * $vdd}]
        set energy [expr {[dict get $arcs rise energy] + [dict get $arcs fall energy]
                          + ([dict get $shares rise] + [dict get $shares fall]) * $switched}]
        foreach pin [inputs $cell] {
            if {$pin ni [concat [list $last $fed_back] $held]} {
                foreach edge {rise fall} {
                    set energy [expr {$energy + [pin_energy $library $cell $pin $edge $slew $where]}]
                }
            }
        }
        if {$fed_back ne ""} {
            foreach edge {rise fall} {
                set follows [dict get $arcs $edge transition]
                set energy [expr {$energy + [pin_energy $library $cell $fed_back $edge $follows $where]}]
            }
        }
        lappend sums [dict create fed_back $fed_back load $load energy $energy]
    }

    set chosen {}
    foreach sum $sums {
        if {![llength $chosen] || [dict get $sum energy] > [dict get $chosen energy]} {
            set chosen $sum
        }
    }
    dict set chosen tried $sums
    return $chosen
}

# ----------------------------------------------------------------------
# latches
# ----------------------------------------------------------------------
# The one timing group of a pin against related, of the given type,
# that holds the table kind. A plain arc is written with no type or as
# combinational.
proc compare::timing_of {pin related type kind where} {
    set found {}
    foreach timing [groups $pin timing] {
        set written [attribute $timing timing_type]
        if {$written eq "combinational"} {
            set written ""
        }
        if {[attribute $timing related_pin] eq $related && $written eq $type
                && [llength [groups $timing $kind]]} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        fail "$where: [llength $found] timing groups hold its $kind, not one"
    }
    return [lindex $found 0]
}

# A setup or hold value with both pins at the reference slew.
proc compare::constraint_at {library group where} {
    variable slew
    set values [lmap row [attribute $group values] {numbers "$where values" $row}]
    set name [name_of $group]
    if {$name eq "scalar"} {
        if {[llength $values] != 1 || [llength [lindex $values 0]] != 1} {
            fail "$where: a scalar of [llength [join $values]] entries"
        }
        return [lindex $values 0 0]
    }
    lassign [constraint_table $library $group $where] constrained related rows
    if {[catch {interpolate $constrained $related $rows $slew $slew} value]} {
        fail "$where: $value"
    }
    return $value
}

# The output pin's one internal_power group of an arc from related.
proc compare::arc_energy {library pin related edge load where} {
    variable slew
    set powers {}
    foreach power [groups $pin internal_power] {
        if {[attribute $power related_pin] eq $related && [llength [groups $power ${edge}_power]]} {
            lappend powers $power
        }
    }
    if {[llength $powers] != 1} {
        fail "$where: [llength $powers] internal_power groups hold its ${edge}_power, not one"
    }
    set group [single [lindex $powers 0] ${edge}_power "$where internal_power"]
    return [dict create \
        energy [at_point $library $group "$where ${edge}_power" $slew $load] \
        table  [table $library $group "$where ${edge}_power"]]
}

proc compare::latch_side {library path spec convention vdd} {
    variable slew
    variable load
    variable conventions
    set name [dict get $spec cell]
    set cell [named $library cell $name]
    if {$cell eq ""} {
        fail "$path has no cell $name"
    }
    set data   [dict get $spec data]
    set enable [dict get $spec enable]
    set output [dict get $spec output]
    foreach pin [list $data $enable $output] {
        if {[named $cell pin $pin] eq ""} {
            fail "$name: no pin $pin"
        }
    }
    set area [attribute $cell area]
    if {![string is double -strict $area] || $area <= 0} {
        fail "$name: the area is '$area', not a positive number"
    }
    set out [named $cell pin $output]
    set in  [named $cell pin $data]
    set figures [dict create cell $name area $area load $load]

    # arcs
    foreach {key related type} [list data $data "" enable $enable rising_edge] {
        foreach edge {rise fall} {
            set where "$name: $related to $output $edge"
            set timing [timing_of $out $related $type cell_$edge $where]
            dict set figures $key $edge [at_point $library [single $timing cell_$edge $where] \
                "$where cell_$edge" $slew $load]
        }
    }

    # setup and hold, by the edge of D
    foreach check {setup hold} {
        foreach edge {rise fall} {
            set where "$name: $check of $data $edge against $enable falling"
            set timing [timing_of $in $enable ${check}_falling ${edge}_constraint $where]
            dict set figures $check $edge [constraint_at $library \
                [single $timing ${edge}_constraint $where] "$where ${edge}_constraint"]
        }
    }

    # cycles
    set shares [dict get $conventions $convention]
    set energy [expr {([dict get $shares rise] + [dict get $shares fall]) * $load * $vdd * $vdd}]
    set tables {}
    foreach edge {rise fall} {
        set arc [arc_energy $library $out $data $edge $load "$name: $data to $output $edge"]
        dict set tables $edge [dict get $arc table]
        set energy [expr {$energy + [dict get $arc energy] + [pin_energy $library $cell $data $edge $slew "$name:"]}]
    }
    dict set figures data_cycle $energy
    dict set figures tables $tables
    set energy 0.0
    foreach edge {rise fall} {
        set energy [expr {$energy + [pin_energy $library $cell $enable $edge $slew "$name:"]}]
    }
    dict set figures enable_cycle $energy
    return $figures
}

# Rise less fall energy of the D arcs must grow with the load as the
# declared convention says, as for the other cells.
proc compare::latch_convention {figures convention vdd where} {
    variable conventions
    set shares [dict get $conventions $convention]
    set expected [expr {1.0 - [dict get $shares rise] + [dict get $shares fall]}]
    set share [load_share [dict get $figures tables rise] [dict get $figures tables fall] $vdd]
    if {abs($share - $expected) > 0.2} {
        fail [format "%s: rise less fall energy grows by %.3f C V^2 with the load, where the %s convention gives %.1f" \
                  $where $share $convention $expected]
    }
}

proc compare::latch_page {pair ours kit ours_path kit_path vdd levels} {
    variable slew
    variable load
    set ours_name [dict get $ours cell]
    set kit_name  [dict get $kit cell]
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

    variable latches
    set data   [dict get $latches $pair ours data]
    set enable [dict get $latches $pair ours enable]
    set rows [list [list figure unit $ours_name $kit_name]]
    lappend rows [list area um2 [format %.2f [dict get $ours area]] [format %.2f [dict get $kit area]]]
    lappend rows [list "output load" fF [fF [dict get $ours load]] [fF [dict get $kit load]]]
    foreach {key text} [list data "$data to Q" enable "$enable to Q"] {
        foreach edge {rise fall} {
            lappend rows [list "$text $edge" ps [ps [dict get $ours $key $edge]] [ps [dict get $kit $key $edge]]]
        }
    }
    foreach check {setup hold} {
        foreach edge {rise fall} {
            lappend rows [list "$check, $data $edge" ps [ps [dict get $ours $check $edge]] [ps [dict get $kit $check $edge]]]
        }
    }
    lappend rows [list "$data cycle energy" fJ [fj [dict get $ours data_cycle]] [fj [dict get $kit data_cycle]]]
    lappend rows [list "$enable cycle energy" fJ [fj [dict get $ours enable_cycle]] [fj [dict get $kit enable_cycle]]]
    lappend lines "The table compares the two latches at the kit's reference point." "" [rst_table $rows] ""

    set notes [list \
        "Rows and columns name our pins. The kit's enable is GATE. Delays run\
         from [dict get $levels input]% of the supply at the input to\
         [dict get $levels output]% at the output. $enable to Q is the arc of\
         the rising enable, and $data to Q is taken with the enable high." \
        "Setup and hold are those of $data against the falling enable, for a\
         rising and a falling $data, with both pins at the reference slew. A\
         negative figure lets $data change after the enable falls (setup) or\
         before it (hold)." \
        "The $data cycle energy is drawn from the supply while $data rises and\
         falls once with the enable high, so that Q follows both ways. It holds\
         the $data arcs' energies at the output load, the load's C V^2 once and\
         $data's own energy. The $enable cycle energy is the enable's own energy\
         as it rises and falls once with $data at Q's level, so that Q holds.\
         The input pins' charge comes from their drivers and is left out." \
        "Our Liberty takes the whole of C V^2 off the supply energy of a rise\
         and nothing off a fall, and the kit's Liberty takes half off each\
         edge. Both sums hold the load's C V^2 once, so they compare." \
        "The kit's library is built on nfet_01v8_lvt among its devices, which\
         this library does not use."]
    foreach note $notes {
        lappend lines [wrap [regsub -all {\s+} $note " "]] ""
    }
    return "[string trimright [join $lines \n]]\n"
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
    set shares [dict get $conventions $convention]
    set expected [expr {1.0 - [dict get $shares rise] + [dict get $shares fall]}]
    set share [load_share [dict get $figures rise table] [dict get $figures fall table] $vdd]
    if {abs($share - $expected) > 0.2} {
        fail [format "%s: rise less fall energy grows by %.3f C V^2 with the load, where the %s convention gives %.1f" \
                  $where $share $convention $expected]
    }
    set rise [dict get $figures rise]
    set fall [dict get $figures fall]
    return [dict create \
        rise [expr {[dict get $rise energy] - (1.0 - [dict get $shares rise]) * [dict get $rise load] * $vdd * $vdd}] \
        fall [expr {[dict get $fall energy] + [dict get $shares fall] * [dict get $fall load] * $vdd * $vdd}]]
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

proc compare::arc_name {figures} {
    set text "[dict get $figures related] to [dict get $figures output]"
    if {[dict get $figures when] ne ""} {
        append text " when [dict get $figures when]"
    }
    return $text
}

proc compare::fF {value} {
    format %.2f [expr {1e3 * $value}]
}

proc compare::same_arc {first second} {
    foreach key {related when fed_back} {
        if {[dict get $first $key] ne [dict get $second $key]} {
            return 0
        }
    }
    return 1
}

proc compare::listed {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Candidate arcs of an edge, for the notes under the table.
proc compare::choice {figures edge} {
    set chosen [dict get $figures $edge]
    set others {}
    foreach tried [dict get $chosen tried] {
        if {![same_arc $tried $chosen]} {
            set text [arc_name $tried]
            if {[dict get $tried wiring] ne ""} {
                append text " ([dict get $tried wiring])"
            }
            lappend others "$text at [ps [dict get $tried delay]] ps"
        }
    }
    set text "The $edge is [arc_name $chosen]"
    if {[dict get $chosen wiring] ne ""} {
        append text " ([dict get $chosen wiring])"
    }
    append text " at [ps [dict get $chosen delay]] ps"
    if {[llength $others]} {
        append text ", against [listed $others]"
    }
    return "$text."
}

proc compare::arc_note {name figures} {
    if {[llength [dict get $figures rise tried]] < 2 && [llength [dict get $figures fall tried]] < 2} {
        return ""
    }
    set note "The $name figures of each edge are its slowest arc.\
        [choice $figures rise] [choice $figures fall]"
    set rise [dict get $figures rise wiring]
    set fall [dict get $figures fall wiring]
    if {$rise ne "" && $rise eq $fall} {
        append note " Both edges are slowest with $rise."
    } elseif {$rise ne $fall} {
        append note " The slowest rise and the slowest fall come from different\
            wirings, so no one wiring has both."
    }
    return $note
}

proc compare::wiring_note {name figures} {
    variable load
    set pins {}
    foreach edge {rise fall} {
        foreach tried [dict get $figures $edge tried] {
            set pin [dict get $tried fed_back]
            if {$pin ne "" && ![dict exists $pins $pin]} {
                dict set pins $pin [expr {[dict get $tried load] - $load}]
            }
        }
    }
    if {![dict size $pins]} {
        return ""
    }
    set output [dict get $figures rise output]
    set names [dict keys $pins]
    set loads [lmap {pin capacitance} $pins {string cat "$pin " [fF $capacitance] " fF"}]
    return "$name is wired as a C-element, with $output fed back to [join $names { or to }].\
        Each wiring loads $output with the reference load and its fed-back pin\
        ([listed $loads]), and the arcs of the fed-back pin are left out,\
        since that pin only follows $output."
}

proc compare::cycle_note {sides} {
    variable last
    set alone 1
    foreach {name figures cycle} $sides {
        if {[llength [dict get $figures rise tried]] > 1} {
            set alone 0
        }
    }
    if {$alone} {
        return [list "The cycle energy is drawn from the supply while $last rises and\
            falls once, and holds the load's C V^2 once."]
    }
    set notes [list "The cycle energy is drawn from the supply while the other input\
        rises and then $last, and both fall again in the same order, so that the\
        output follows $last both ways. It holds the $last arcs' energies at the\
        output load, the load's C V^2 once, the other input's own energy as it rises\
        and falls, and for a fed-back pin its own energy as it follows the output,\
        read at the output's transition. The input pins' charge comes from their\
        drivers and is left out."]
    foreach {name figures cycle} $sides {
        set sums [dict get $cycle tried]
        if {[llength $sums] < 2} {
            continue
        }
        set parts {}
        foreach sum $sums {
            lappend parts "[fj [dict get $sum energy]] fJ with\
                [dict get $sum fed_back] tied to [dict get $figures rise output]\
                ([fF [dict get $sum load]] fF)"
        }
        lappend notes "The $name cycle takes [join $parts { and }], of which the larger\
            is shown."
    }
    return $notes
}

proc compare::load_cell {figures} {
    set rise [fF [dict get $figures rise load]]
    set fall [fF [dict get $figures fall load]]
    if {$rise eq $fall} {
        return $rise
    }
    return "$rise rise, $fall fall"
}

proc compare::page {pair ours kit ours_path kit_path vdd levels} {
    variable slew
    variable load
    variable pairs
    variable ours_convention
    variable kit_convention
    set ours_name [dict get $pairs $pair ours cell]
    set kit_name  [dict get $pairs $pair kit cell]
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

    set rows [list [list figure unit $ours_name $kit_name]]
    lappend rows [list "output load" fF [load_cell $ours] [load_cell $kit]]
    foreach edge {rise fall} {
        lappend rows [list "$edge arc" "" [arc_name [dict get $ours $edge]] [arc_name [dict get $kit $edge]]]
    }
    foreach key {delay transition} {
        foreach edge {rise fall} {
            lappend rows [list "$edge $key" ps [ps [dict get $ours $edge $key]] [ps [dict get $kit $edge $key]]]
        }
    }
    foreach edge {rise fall} {
        lappend rows [list "$edge energy" fJ [fj [dict get $ours_energy $edge]] [fj [dict get $kit_energy $edge]]]
    }
    lappend rows [list "cycle energy" fJ [fj [dict get $ours cycle energy]] [fj [dict get $kit cycle energy]]]
    lappend lines [rst_table $rows] ""

    # arcs taken
    set notes {}
    foreach {name figures} [list $ours_name $ours $kit_name $kit] {
        foreach note [list [wiring_note $name $figures] [arc_note $name $figures]] {
            if {$note ne ""} {
                lappend notes $note
            }
        }
    }

    # thresholds and energy
    lappend notes \
        "Delays run from [dict get $levels input]% of the supply at the input to\
         [dict get $levels output]% at the output, and transitions from\
         [dict get $levels lower]% to [dict get $levels upper]%. The rise and fall\
         energies are per output transition and leave the load's C V^2 out of both\
         edges."
    foreach {who name figures convention} [list \
        "Our Liberty"     $ours_name $ours $ours_convention \
        "The kit's Liberty" $kit_name $kit $kit_convention] {
        lappend notes [energy_note $who $name $figures $convention $vdd]
    }
    lappend notes \
        "A rise and a fall sum to the same energy in either convention. The script\
         checks each convention against the growth of rise less fall energy with the\
         load in the tables it reads."
    lappend notes {*}[cycle_note [list $ours_name $ours [dict get $ours cycle] \
                                       $kit_name $kit [dict get $kit cycle]]]
    foreach side {ours kit} {
        set spec [dict get $pairs $pair $side]
        if {[dict exists $spec held] && [llength [dict get $spec held]]} {
            lappend notes "[dict get $spec cell] holds [join [dict get $spec held] { and }]\
                high through the cycle, so the energy of that pin is left out of\
                its sum."
        }
    }

    foreach note $notes {
        lappend lines [wrap [regsub -all {\s+} $note " "]] ""
    }
    return "[string trimright [join $lines \n]]\n"
}

proc compare::energy_note {who name figures convention vdd} {
    variable conventions
    set shares [dict get $conventions $convention]
    set rise [expr {(1.0 - [dict get $shares rise]) * [dict get $figures rise load] * $vdd * $vdd}]
    set fall [expr {[dict get $shares fall] * [dict get $figures fall load] * $vdd * $vdd}]
    set text "$who [dict get $shares text]."
    if {$rise == 0 && $fall == 0} {
        return "$text Its $name figures are shown as written."
    }
    append text " Its $name figures ([fj [dict get $figures rise energy]] fJ rise and\
        [fj [dict get $figures fall energy]] fJ fall as written) are moved here by\
        -[fj $rise] fJ on the rise and +[fj $fall] fJ on the fall, at the output\
        load and [format %.2f $vdd] V."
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
    variable ours_convention
    variable kit_convention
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

    variable latches
    set ours_cells [lmap {pair spec} [concat $pairs $latches] {dict get $spec ours cell}]
    set kit_cells  [lmap {pair spec} [concat $pairs $latches] {dict get $spec kit cell}]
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
        dict set ours cycle [cycle $ours_library $ours_path [dict get $spec ours] $ours $ours_convention $vdd]
        dict set kit cycle  [cycle $kit_library $kit_path [dict get $spec kit] $kit $kit_convention $vdd]
        dict set pages $pair [page $pair $ours $kit $ours_path $kit_path $vdd $levels]
    }
    dict for {pair spec} $latches {
        set ours [latch_side $ours_library $ours_path [dict get $spec ours] $ours_convention $vdd]
        set kit  [latch_side $kit_library $kit_path [dict get $spec kit] $kit_convention $vdd]
        latch_convention $ours $ours_convention $vdd "[shown $ours_path] [dict get $ours cell]"
        latch_convention $kit $kit_convention $vdd "[shown $kit_path] [dict get $kit cell]"
        dict set pages $pair [latch_page $pair $ours $kit $ours_path $kit_path $vdd $levels]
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
