#!/usr/bin/env tclsh
# ======================================================================
# liberty.tcl    Liberty writer for one corner
# ======================================================================

namespace eval liberty {

    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable library throughfifo

    # ------------------------------------------------------------------
    # logic of each cell, from the characteriser's table
    # ------------------------------------------------------------------
    source [file join $root char cells.tcl]
    variable logic {}

    proc stated_logic {table} {
        set logic {}
        dict for {name entry} $table {
            set stated {}
            foreach key {inputs outputs senses arcs leakage bias constraints pulses} {
                dict set stated $key [expr {[dict exists $entry $key] ? [dict get $entry $key] : {}}]
            }
            if {[dict exists $entry statetable]} {
                dict set stated statetable [dict get $entry statetable]
                dict set stated state_function [dict get $entry state_function]
            } elseif {[dict exists $entry latch]} {
                dict set stated latch [dict get $entry latch]
                dict set stated function [dict get $entry state_function]
            } elseif {[dict exists $entry function]} {
                dict set stated function [dict get $entry function]
            }
            dict set logic $name $stated
        }
        return $logic
    }
    set logic [stated_logic $cells::table]

    variable required {cell corner process vdd temp slews loads pins arcs leakage}
}

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc liberty::fail {message} {
    return -code error -errorcode {LIBERTY FAIL} $message
}

proc liberty::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}
}

proc liberty::number {where value} {
    if {![is_number $value]} {
        fail "$where is '$value', not a number"
    }
    return $value
}

proc liberty::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc liberty::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit style: ten decimals. Values too small for that keep their digits.
proc liberty::format_number {value} {
    if {$value != 0 && abs($value) < 1e-6} {
        return [format %.6e $value]
    }
    return [format %.10f $value]
}

proc liberty::format_list {values} {
    set words {}
    foreach value $values {
        lappend words [format_number $value]
    }
    return [join $words ", "]
}

# ----------------------------------------------------------------------
# corner name
# ----------------------------------------------------------------------
# tt_025C_1v80 gives tt, 25 C and 1.80 V; n40C is -40 C.
proc liberty::corner_conditions {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $corner \
              -> process minus degrees volts hundredths]} {
        fail "corner '$corner' is not of the form tt_025C_1v80"
    }
    set temp [scan $degrees %d]
    if {$minus ne ""} {
        set temp [expr {-$temp}]
    }
    return [dict create process $process temp $temp vdd $volts.$hundredths]
}

# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------
# The LEF is a folder of one file a cell, or one file of many macros,
# as the kit gives it.
proc liberty::lef_area {folder cell} {
    set path [file join $folder $cell.lef]
    if {[file isfile $folder]} {
        set path $folder
    }
    if {![file isfile $path]} {
        fail "cell $cell has no LEF ($path)"
    }
    set text [read_text $path]
    if {![regexp -indices "\\mMACRO\\s+$cell\\s" $text start]} {
        fail "$path has no MACRO $cell"
    }
    set pattern {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;}
    if {![regexp -start [lindex $start 1] $pattern $text -> width height]
        || ![is_number $width] || ![is_number $height]} {
        fail "$path has no SIZE for MACRO $cell"
    }
    return [expr {$width * $height}]
}

# ----------------------------------------------------------------------
# characterisation data
# ----------------------------------------------------------------------
proc liberty::check_grid {where values} {
    if {[catch {llength $values} count] || $count < 2} {
        fail "$where is not a list of two or more numbers"
    }
    set last ""
    foreach value $values {
        number $where $value
        if {$value < 0 || ($last ne "" && $value <= $last)} {
            fail "$where does not rise from zero or more: $values"
        }
        set last $value
    }
}

proc liberty::check_table {where table slews loads} {
    set rows    [llength $slews]
    set columns [llength $loads]
    if {[catch {llength $table} count] || $count != $rows} {
        fail "$where has [expr {[string is list $table] ? [llength $table] : "unreadable"}] rows, and the grid has $rows slews"
    }
    set index 0
    foreach row $table {
        if {[catch {llength $row} count] || $count != $columns} {
            fail "$where row $index has [expr {[string is list $row] ? [llength $row] : "unreadable"}] entries, and the grid has $columns loads"
        }
        foreach value $row {
            number "$where row $index entry" $value
        }
        incr index
    }
}

proc liberty::check_positive {where table} {
    set index 0
    foreach row $table {
        foreach value $row {
            if {$value <= 0} {
                fail "$where row $index holds $value, not above zero"
            }
        }
        incr index
    }
}

proc liberty::field {where data key} {
    if {![dict exists $data $key]} {
        fail "$where has no $key"
    }
    return [dict get $data $key]
}

proc liberty::read_data {path cell corner} {
    variable required
    variable logic
    if {![file isfile $path]} {
        fail "missing data file $path"
    }
    set text [read_text $path]
    if {[catch {dict size $text}] || [llength $text] == 0} {
        fail "$path is not a Tcl dict"
    }
    set data $text
    foreach key $required {
        field $path $data $key
    }
    if {[dict get $data cell] ne $cell} {
        fail "$path holds cell '[dict get $data cell]', not $cell"
    }
    if {[dict get $data corner] ne $corner} {
        fail "$path holds corner '[dict get $data corner]', not $corner"
    }

    # conditions against the corner's name
    set named [corner_conditions $corner]
    if {[dict get $data process] ne [dict get $named process]} {
        fail "$path gives process '[dict get $data process]', and corner $corner is [dict get $named process]"
    }
    foreach key {vdd temp} {
        set value [number "$path $key" [dict get $data $key]]
        if {abs($value - [dict get $named $key]) > 1e-6} {
            fail "$path gives $key $value, and corner $corner has [dict get $named $key]"
        }
    }

    check_grid "$path slews" [dict get $data slews]
    check_grid "$path loads" [dict get $data loads]
    set slews [dict get $data slews]
    set loads [dict get $data loads]

    # pins against the cell's logic
    set pins [dict get $data pins]
    if {[catch {dict size $pins}]} {
        fail "$path: pins is not a dict"
    }
    set stated [dict get $logic $cell]
    set wanted [concat [dict get $stated inputs] [dict get $stated outputs]]
    if {[lsort [dict keys $pins]] ne [lsort $wanted]} {
        fail "$path has pins {[dict keys $pins]}, and $cell has {$wanted}"
    }
    dict for {pin entry} $pins {
        set direction [field "$path pin $pin" $entry direction]
        set expected [expr {$pin in [dict get $stated inputs] ? "input" : "output"}]
        if {$direction ne $expected} {
            fail "$path gives $pin direction '$direction', and it is an $expected of $cell"
        }
        if {$direction eq "input"} {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set value [number "$path pin $pin $key" [field "$path pin $pin" $entry $key]]
                if {$value <= 0} {
                    fail "$path pin $pin $key is $value, not above zero"
                }
            }
        }
    }

    # arcs against the cell's table
    set listed [lmap arc [dict get $stated arcs] {
        list [dict get $arc related] [dict get $arc pin] [dict get $arc edge] [dict get $arc when]
    }]
    set seen {}
    set index 0
    foreach arc [dict get $data arcs] {
        set where "$path arc $index"
        if {[catch {dict size $arc}]} {
            fail "$where is not a dict"
        }
        foreach key {related pin edge when delay transition energy} {
            field $where $arc $key
        }
        set related [dict get $arc related]
        set pin     [dict get $arc pin]
        set edge    [dict get $arc edge]
        set when    [dict get $arc when]
        if {$related ni [dict get $stated inputs] || $pin ni [dict get $stated outputs]} {
            fail "$where runs from $related to $pin, which is no input-to-output pair of $cell"
        }
        if {$edge ni {rise fall}} {
            fail "$where has edge '$edge', not rise or fall"
        }
        set key [list $related $pin $edge $when]
        if {$key in $seen} {
            fail "$where repeats $related to $pin $edge when '$when'"
        }
        if {$key ni $listed} {
            fail "$where runs from $related to $pin $edge when '$when', which char/cells.tcl does not list for $cell"
        }
        lappend seen $key
        foreach table {delay transition energy} {
            check_table "$where ($related to $pin $edge) $table" [dict get $arc $table] $slews $loads
        }
        check_positive "$where ($related to $pin $edge) transition" [dict get $arc transition]
        incr index
    }
    foreach key $listed {
        if {$key ni $seen} {
            lassign $key related pin edge when
            fail "$path has no arc from $related to $pin $edge when '$when', which char/cells.tcl lists for $cell"
        }
    }
    foreach arc [dict get $data arcs] {
        set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
        foreach listed_arc [dict get $stated arcs] {
            if {[dict get $listed_arc related] eq [dict get $arc related] && [dict get $listed_arc edge] eq [dict get $arc edge]
                && [dict get $listed_arc pin] eq [dict get $arc pin] && [dict get $listed_arc when] eq [dict get $arc when]} {
                set wanted [expr {[dict exists $listed_arc type] ? [dict get $listed_arc type] : "combinational"}]
                if {$type ne $wanted} {
                    fail "$path gives the arc from [dict get $arc related] to [dict get $arc pin] [dict get $arc edge] the type '$type', and char/cells.tcl gives $wanted"
                }
            }
        }
    }

    # setup and hold against the cell's table, over both pins' slews
    set listed [lmap constraint [dict get $stated constraints] {
        list [dict get $constraint pin] [dict get $constraint related] [dict get $constraint type] [dict get $constraint edge]
    }]
    set given [expr {[dict exists $data constraints] ? [dict get $data constraints] : {}}]
    set seen {}
    set index 0
    foreach constraint $given {
        set where "$path constraint $index"
        if {[catch {dict size $constraint}]} {
            fail "$where is not a dict"
        }
        foreach key {pin related type edge table} {
            field $where $constraint $key
        }
        set key [list [dict get $constraint pin] [dict get $constraint related] [dict get $constraint type] [dict get $constraint edge]]
        if {$key in $seen} {
            fail "$where repeats [join $key]"
        }
        if {$key ni $listed} {
            fail "$where is [join $key], which char/cells.tcl does not list for $cell"
        }
        lappend seen $key
        check_table "$where ([join $key]) table" [dict get $constraint table] $slews $slews
        incr index
    }
    foreach key $listed {
        if {$key ni $seen} {
            fail "$path has no constraint [join $key], which char/cells.tcl lists for $cell"
        }
    }

    # pulse widths
    set listed [lmap pulse [dict get $stated pulses] {list [dict get $pulse pin] [dict get $pulse level]}]
    set given [expr {[dict exists $data pulses] ? [dict get $data pulses] : {}}]
    set seen {}
    foreach pulse $given {
        if {[catch {dict size $pulse}]} {
            fail "$path: pulse '$pulse' is not a dict"
        }
        set key [list [field "$path pulse" $pulse pin] [field "$path pulse" $pulse level]]
        set value [number "$path pulse [join $key]" [field "$path pulse" $pulse value]]
        if {$key in $seen} {
            fail "$path repeats the pulse [join $key]"
        }
        if {$key ni $listed} {
            fail "$path gives the pulse [join $key], which char/cells.tcl does not list for $cell"
        }
        if {$value <= 0} {
            fail "$path gives the pulse [join $key] a width of $value ns, not above zero"
        }
        lappend seen $key
    }
    foreach key $listed {
        if {$key ni $seen} {
            fail "$path has no pulse [join $key], which char/cells.tcl lists for $cell"
        }
    }

    # input energy, where the characteriser gives it
    if {[dict exists $data input_energy]} {
        dict for {pin entry} [dict get $data input_energy] {
            if {$pin ni [dict get $stated inputs]} {
                fail "$path gives input energy of $pin, which is no input of $cell"
            }
            foreach key {rise fall} {
                number "$path input_energy $pin $key" [field "$path input_energy $pin" $entry $key]
            }
        }
    }

    # leakage against the cell's table
    set states [dict get $data leakage]
    if {[catch {llength $states}] || ![llength $states]} {
        fail "$path has no leakage state"
    }
    set listed [dict get $stated leakage]
    set seen {}
    foreach state $states {
        if {[catch {dict size $state}]} {
            fail "$path: leakage state '$state' is not a dict"
        }
        set when [field "$path leakage" $state when]
        set value [number "$path leakage when '$when'" [field "$path leakage" $state value]]
        if {$when in $seen} {
            fail "$path repeats the leakage state when '$when'"
        }
        if {$when ni $listed} {
            fail "$path gives leakage when '$when', which char/cells.tcl does not list for $cell"
        }
        if {$value < 0} {
            fail "$path gives leakage when '$when' of $value nW, below zero"
        }
        lappend seen $when
    }
    foreach when $listed {
        if {$when ni $seen} {
            fail "$path has no leakage state when '$when', which char/cells.tcl lists for $cell"
        }
    }
    return $data
}

# ----------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------
proc liberty::line {indent text} {
    variable lines
    lappend lines "[string repeat {    } $indent]$text"
}

proc liberty::table_group {indent kind template slews loads table} {
    line $indent "$kind (\"$template\") \{"
    line [expr {$indent + 1}] "index_1 (\"[format_list $slews]\");"
    line [expr {$indent + 1}] "index_2 (\"[format_list $loads]\");"
    set rows {}
    foreach row $table {
        lappend rows "\"[format_list $row]\""
    }
    set pad [string repeat {    } [expr {$indent + 1}]]
    line [expr {$indent + 1}] "values ([join $rows ", \\\n$pad        "]);"
    line $indent "\}"
}

proc liberty::scalar_group {indent kind value} {
    line $indent "$kind (\"scalar\") \{"
    line [expr {$indent + 1}] "values (\"[format_number $value]\");"
    line $indent "\}"
}

proc liberty::header {corner conditions slews loads data_folder lef_folder} {
    variable library
    variable logic
    set name ${library}__$corner
    set last_slew [lindex $slews end]
    set size [llength $slews]x[llength $loads]

    line 0 "/* Generated by char/liberty.tcl from the characteriser's data in [shown $data_folder] and the LEF in [shown $lef_folder]; do not edit. */"
    line 0 "library (\"$name\") \{"
    line 1 "technology (\"cmos\");"
    line 1 "delay_model : \"table_lookup\";"
    line 1 "bus_naming_style : \"%s\[%d\]\";"

    # units
    line 1 "time_unit : \"1ns\";"
    line 1 "voltage_unit : \"1V\";"
    line 1 "leakage_power_unit : \"1nW\";"
    line 1 "current_unit : \"1mA\";"
    line 1 "pulling_resistance_unit : \"1kohm\";"
    line 1 "capacitive_load_unit (1.0000000000, \"pf\");"

    # defaults
    line 1 "default_cell_leakage_power : 0.0000000000;"
    line 1 "default_fanout_load : 1.0000000000;"
    line 1 "default_inout_pin_cap : 0.0000000000;"
    line 1 "default_input_pin_cap : 0.0000000000;"
    line 1 "default_output_pin_cap : 0.0000000000;"
    line 1 "default_leakage_power_density : 0.0000000000;"
    line 1 "default_max_transition : [format_number $last_slew];"

    # conditions
    # Liberty's process is a derating factor, and the kit's own libraries
    # give 1.0 at every process corner.
    line 1 "nom_process : 1.0000000000;"
    line 1 "nom_temperature : [format_number [dict get $conditions temp]];"
    line 1 "nom_voltage : [format_number [dict get $conditions vdd]];"
    line 1 "default_operating_conditions : \"$corner\";"
    line 1 "operating_conditions (\"$corner\") \{"
    line 2 "process : 1.0000000000;"
    line 2 "temperature : [format_number [dict get $conditions temp]];"
    line 2 "voltage : [format_number [dict get $conditions vdd]];"
    line 2 "tree_type : \"balanced_tree\";"
    line 1 "\}"
    line 1 "voltage_map (\"VPWR\", [format_number [dict get $conditions vdd]]);"
    line 1 "voltage_map (\"VGND\", 0.0000000000);"
    set bodies {}
    dict for {cell stated} $logic {
        set bodies [dict merge $bodies [dict get $stated bias]]
    }
    dict for {pin supply} $bodies {
        set volts [expr {$supply eq "VPWR" ? [dict get $conditions vdd] : 0.0}]
        line 1 "voltage_map (\"$pin\", [format_number $volts]);"
    }

    # thresholds
    foreach edge {rise fall} {
        line 1 "input_threshold_pct_$edge : 50.000000000;"
        line 1 "output_threshold_pct_$edge : 50.000000000;"
        line 1 "slew_lower_threshold_pct_$edge : 20.000000000;"
        line 1 "slew_upper_threshold_pct_$edge : 80.000000000;"
    }
    line 1 "slew_derate_from_library : 1.0000000000;"

    # templates
    line 1 "lu_table_template (\"delay_template$size\") \{"
    line 2 "variable_1 : \"input_net_transition\";"
    line 2 "variable_2 : \"total_output_net_capacitance\";"
    line 2 "index_1 (\"[format_list $slews]\");"
    line 2 "index_2 (\"[format_list $loads]\");"
    line 1 "\}"
    line 1 "power_lut_template (\"energy_template$size\") \{"
    line 2 "variable_1 : \"input_transition_time\";"
    line 2 "variable_2 : \"total_output_net_capacitance\";"
    line 2 "index_1 (\"[format_list $slews]\");"
    line 2 "index_2 (\"[format_list $loads]\");"
    line 1 "\}"
    set constrained 0
    dict for {cell stated} $logic {
        if {[llength [dict get $stated constraints]]} {
            set constrained 1
        }
    }
    if {$constrained} {
        set square [llength $slews]x[llength $slews]
        line 1 "lu_table_template (\"constraint_template$square\") \{"
        line 2 "variable_1 : \"constrained_pin_transition\";"
        line 2 "variable_2 : \"related_pin_transition\";"
        line 2 "index_1 (\"[format_list $slews]\");"
        line 2 "index_2 (\"[format_list $slews]\");"
        line 1 "\}"
    }
}

# Senses are by input, or by output and then input where one input
# drives two outputs in opposite senses.
proc liberty::sense {cell stated output related} {
    set senses [dict get $stated senses]
    if {[dict exists $senses $output]} {
        set senses [dict get $senses $output]
    }
    if {![dict exists $senses $related]} {
        fail "char/cells.tcl gives $cell no timing sense from $related to $output"
    }
    set sense [dict get $senses $related]
    if {$sense ni {positive_unate negative_unate non_unate}} {
        fail "char/cells.tcl gives $cell the timing sense '$sense' from $related to $output"
    }
    return $sense
}

# Each row holds a level for every input, then the present and the next
# level of every node.
proc liberty::check_statetable {cell table} {
    set inputs [llength [dict get $table inputs]]
    set nodes [llength [dict get $table node]]
    foreach row [dict get $table rows] {
        set fields [split [join $row " "] :]
        set counts [lmap field $fields {llength $field}]
        if {$counts ne [list $inputs $nodes $nodes]} {
            fail "the statetable of $cell in char/cells.tcl has the row '[join $row " "]', where $inputs inputs and $nodes present and $nodes next node levels are needed"
        }
    }
}

# Arcs that share their pins and condition go in one group, rise first.
proc liberty::arc_groups {arcs} {
    set groups {}
    foreach arc $arcs {
        dict lappend groups [list [dict get $arc pin] [dict get $arc related] [dict get $arc when]] $arc
    }
    dict for {key members} $groups {
        dict set groups $key [lsort -command {apply {{a b} {
            string compare [dict get $b edge] [dict get $a edge]
        }}} $members]
    }
    return $groups
}

# Setup and hold of one pin against one related pin and type go in
# one group, rise first.
proc liberty::constraint_groups {constraints} {
    set groups {}
    foreach constraint $constraints {
        dict lappend groups [list [dict get $constraint pin] [dict get $constraint related] [dict get $constraint type]] $constraint
    }
    dict for {key members} $groups {
        dict set groups $key [lsort -command {apply {{a b} {
            string compare [dict get $b edge] [dict get $a edge]
        }}} $members]
    }
    return $groups
}

# A body pin tied to VPWR is an N-well, one tied to VGND a P-well.
proc liberty::pg_pins {indent bias} {
    set pins {VPWR primary_power VGND primary_ground}
    dict for {pin supply} $bias {
        lappend pins $pin [dict get {VPWR nwell VGND pwell} $supply]
    }
    foreach {pin type} $pins {
        line $indent "pg_pin (\"$pin\") \{"
        line [expr {$indent + 1}] "pg_type : \"$type\";"
        line [expr {$indent + 1}] "voltage_name : \"$pin\";"
        line $indent "\}"
    }
}

proc liberty::cell {data area size} {
    variable logic
    set name    [dict get $data cell]
    set stated  [dict get $logic $name]
    set slews   [dict get $data slews]
    set loads   [dict get $data loads]
    set groups  [arc_groups [dict get $data arcs]]
    set energy  [expr {[dict exists $data input_energy] ? [dict get $data input_energy] : {}}]

    line 1 "cell (\"$name\") \{"
    line 2 "area : [format_number $area];"

    # leakage
    set total 0.0
    foreach state [dict get $data leakage] {
        set total [expr {$total + [dict get $state value]}]
    }
    line 2 "cell_leakage_power : [format_number [expr {$total / [llength [dict get $data leakage]]}]];"
    foreach state [dict get $data leakage] {
        if {[string trim [dict get $state when]] in {"" 1}} {
            continue
        }
        line 2 "leakage_power () \{"
        line 3 "when : \"[dict get $state when]\";"
        line 3 "value : [format_number [dict get $state value]];"
        line 2 "\}"
    }

    pg_pins 2 [dict get $stated bias]

    # state
    if {[dict exists $stated statetable]} {
        set table [dict get $stated statetable]
        check_statetable $name $table
        set rows [lmap row [dict get $table rows] {join $row " "}]
        set pad [string repeat {    } 3]
        line 2 "statetable (\"[join [dict get $table inputs] " "]\", \"[join [dict get $table node] " "]\") \{"
        line 3 "table : \"[join $rows ", \\\n$pad         "]\";"
        line 2 "\}"
    }
    if {[dict exists $stated latch]} {
        set latch [dict get $stated latch]
        line 2 "latch (\"[join [dict get $latch node] "\", \""]\") \{"
        line 3 "enable : \"[dict get $latch enable]\";"
        line 3 "data_in : \"[dict get $latch data_in]\";"
        line 2 "\}"
    }

    # inputs
    foreach pin [dict get $stated inputs] {
        set entry [dict get $data pins $pin]
        line 2 "pin (\"$pin\") \{"
        line 3 "direction : \"input\";"
        foreach key {capacitance rise_capacitance fall_capacitance} {
            line 3 "$key : [format_number [dict get $entry $key]];"
        }
        line 3 "related_power_pin : \"VPWR\";"
        line 3 "related_ground_pin : \"VGND\";"
        foreach pulse [expr {[dict exists $data pulses] ? [dict get $data pulses] : {}}] {
            if {[dict get $pulse pin] eq $pin} {
                line 3 "min_pulse_width_[dict get $pulse level] : [format_number [dict get $pulse value]];"
            }
        }
        if {[dict exists $energy $pin]} {
            line 3 "internal_power () \{"
            scalar_group 4 rise_power [dict get $energy $pin rise]
            scalar_group 4 fall_power [dict get $energy $pin fall]
            line 3 "\}"
        }
        dict for {key constraints} [constraint_groups [expr {[dict exists $data constraints] ? [dict get $data constraints] : {}}]] {
            lassign $key constrained related type
            if {$constrained ne $pin} {
                continue
            }
            line 3 "timing () \{"
            line 4 "related_pin : \"$related\";"
            line 4 "timing_type : \"$type\";"
            foreach constraint $constraints {
                table_group 4 [dict get $constraint edge]_constraint constraint_template[llength $slews]x[llength $slews] \
                    $slews $slews [dict get $constraint table]
            }
            line 3 "\}"
        }
        line 2 "\}"
    }

    # outputs
    foreach pin [dict get $stated outputs] {
        line 2 "pin (\"$pin\") \{"
        line 3 "direction : \"output\";"
        if {[dict exists $stated function $pin]} {
            line 3 "function : \"[dict get $stated function $pin]\";"
        }
        if {[dict exists $stated state_function $pin]} {
            line 3 "state_function : \"[dict get $stated state_function $pin]\";"
        }
        line 3 "max_capacitance : [format_number [lindex $loads end]];"
        line 3 "related_power_pin : \"VPWR\";"
        line 3 "related_ground_pin : \"VGND\";"
        dict for {key arcs} $groups {
            lassign $key output related when
            if {$output ne $pin} {
                continue
            }
            set types [lsort -unique [lmap arc $arcs {expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}}]]
            if {[llength $types] != 1} {
                fail "$name: the arcs from $related to $pin when '$when' have the types [join $types {, }], where one group takes one"
            }
            line 3 "timing () \{"
            line 4 "related_pin : \"$related\";"
            line 4 "timing_sense : \"[sense $name $stated $pin $related]\";"
            line 4 "timing_type : \"[lindex $types 0]\";"
            if {$when ne ""} {
                line 4 "when : \"$when\";"
                line 4 "sdf_cond : \"$when\";"
            }
            foreach arc $arcs {
                set edge [dict get $arc edge]
                table_group 4 cell_$edge delay_template$size $slews $loads [dict get $arc delay]
                table_group 4 ${edge}_transition delay_template$size $slews $loads [dict get $arc transition]
            }
            line 3 "\}"
        }
        dict for {key arcs} $groups {
            lassign $key output related when
            if {$output ne $pin} {
                continue
            }
            line 3 "internal_power () \{"
            line 4 "related_pin : \"$related\";"
            if {$when ne ""} {
                line 4 "when : \"$when\";"
            }
            foreach arc $arcs {
                table_group 4 [dict get $arc edge]_power energy_template$size $slews $loads [dict get $arc energy]
            }
            line 3 "\}"
        }
        line 2 "\}"
    }
    line 1 "\}"
}

# ----------------------------------------------------------------------
# whole library
# ----------------------------------------------------------------------
proc liberty::build {corner data_folder lef_folder} {
    variable logic
    variable lines {}
    set conditions [corner_conditions $corner]

    # cells, by data file and by logic
    if {![file isdirectory $data_folder]} {
        fail "missing data folder $data_folder"
    }
    set files [lsort [glob -nocomplain -directory $data_folder *.tcl]]
    set found [lmap path $files {file rootname [file tail $path]}]
    foreach cell $found {
        if {![dict exists $logic $cell]} {
            fail "$data_folder/$cell.tcl: no logic is stated for cell $cell in char/cells.tcl"
        }
    }

    set cells {}
    set grid  {}
    foreach cell [lsort [dict keys $logic]] {
        set data [read_data [file join $data_folder $cell.tcl] $cell $corner]
        set area [lef_area $lef_folder $cell]
        set here [list [dict get $data slews] [dict get $data loads]]
        if {$grid eq ""} {
            set grid  $here
            set first $cell
        } elseif {$here ne $grid} {
            fail "the grid of $cell differs from that of $first (slews {[lindex $here 0]} against {[lindex $grid 0]}, loads {[lindex $here 1]} against {[lindex $grid 1]})"
        }
        lappend cells $data $area
    }

    lassign $grid slews loads
    set size [llength $slews]x[llength $loads]
    header $corner $conditions $slews $loads $data_folder $lef_folder
    foreach {data area} $cells {
        cell $data $area $size
    }
    line 0 "\}"
    return [join $lines \n]\n
}

# The Liberty goes in under a temporary name and is renamed only when
# whole. A failed run also removes an older Liberty, which would no
# longer match the data.
proc liberty::main {arguments} {
    variable root
    variable library
    variable logic

    # The kit's cells make a library of their own.
    set kit [lsearch -exact $arguments -kit]
    if {$kit >= 0} {
        set arguments [lreplace $arguments $kit $kit]
        set library throughfifo_reference
        set logic [stated_logic $cells::kit]
        if {![info exists ::env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set, so the kit's LEF cannot be found"
        }
        set build [file join $root build reference]
        set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    } else {
        set build [file join $root build]
        set lef [file join $root lef]
    }

    if {![llength $arguments] || [llength $arguments] % 2 == 0} {
        fail "usage: liberty.tcl CORNER ?-kit? ?-data FOLDER? ?-lef FOLDER? ?-output FILE?"
    }
    set corner [lindex $arguments 0]
    set options [dict create \
        -data   [file join $build char $corner] \
        -lef    $lef \
        -output [file join $build lib ${library}__$corner.lib]]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    set output [dict get $options -output]

    if {[catch {build $corner [dict get $options -data] [dict get $options -lef]} text details]} {
        file delete -force $output
        return -options $details $text
    }

    file mkdir [file dirname $output]
    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $output
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
    puts "wrote $message"
}
