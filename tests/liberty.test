# ======================================================================
# liberty.test    Liberty and timed Verilog writers
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set writer    [file join $root char liberty.tcl]
set modeller  [file join $root char verilog.tcl]
set data      [file join $root tests cases lib_char tt_025C_1v80]
set stand_in  [file join $root tests cases]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-liberty-[pid]-[clock clicks]]

source $modeller

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
# A copy of the hand-made data, of the committed LEF and of the cells'
# functional models for one case. c2rn_1 takes the stand-in LEF and
# model from tests/cases, even once its own are committed, so that the
# expected areas and paths stay fixed.
proc inputs {case} {
    set folder [file join $::scratch $case]
    file mkdir $folder/data $folder/lef $folder/models
    foreach path [glob -directory $::data *.tcl] {
        file copy $path $folder/data
    }
    foreach path [glob -directory [file join $::root lef] *.lef] {
        file copy $path $folder/lef
    }
    file copy -force [file join $::stand_in lef_c2rn_1 c2rn_1.lef] $folder/lef
    foreach path [glob -directory [file join $::root cells] */*.v] {
        set cell [file rootname [file tail $path]]
        file mkdir $folder/models/$cell
        file copy $path $folder/models/$cell
    }
    file mkdir $folder/models/c2rn_1
    file copy -force [file join $::stand_in models c2rn_1 c2rn_1.v] $folder/models/c2rn_1
    return $folder
}

# The text must occur exactly once, so that a case can never pass
# because its edit missed.
proc edit {path old new} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set shorter [string map [list $old ""] $text]
    set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
    if {$count != 1} {
        error "edit of $path: '$old' found $count times"
    }

    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
}

proc run {command} {
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [string trimright "$code\n$output" \n]
}

# Writes the case's Liberty over a stale one, so that a failed run shows
# whether it leaves a file behind.
proc write_liberty {folder} {
    set output [file join $folder out.lib]
    set channel [open $output w]
    puts $channel "stale"
    close $channel
    set result [run [list [info nameofexecutable] $::writer tt_025C_1v80 \
                         -data $folder/data -lef $folder/lef -output $output]]
    return "$result\n[expr {[file exists $output] ? "written" : "none"}]"
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rewrites a data file through a command that takes its dict and
# returns the new one.
proc change {path command} {
    set data [{*}$command [read_file $path]]
    set channel [open $path w]
    puts $channel $data
    close $channel
}

# Plain string searches, because Tcl's non-greedy regexps are slow over
# a whole library.
proc cell_body {text cell} {
    set head "cell (\"$cell\") \{"
    set start [string first $head $text]
    if {$start < 0} {
        error "the Liberty has no cell $cell"
    }
    incr start [string length $head]
    set end [string first "\n    \}" $text $start]
    if {$end < 0} {
        error "the Liberty's cell $cell has no end"
    }
    return [string range $text $start $end-1]
}

# Bodies of the groups of one kind at the arcs' depth in a cell.
proc groups {body group} {
    set head "\n            $group () \{"
    set found {}
    set start 0
    while {[set start [string first $head $body $start]] >= 0} {
        incr start [string length $head]
        set end [string first "\n            \}" $body $start]
        if {$end < 0} {
            error "a $group group has no end"
        }
        lappend found [string range $body $start $end-1]
        set start $end
    }
    return $found
}

# Rows of one table in the timing or internal_power group of an arc.
proc arc_table {text cell group related when kind} {
    foreach body [groups [cell_body $text $cell] $group] {
        set stated [expr {[regexp {when : "([^"]*)";} $body -> found] ? $found : ""}]
        if {![regexp "related_pin : \"$related\";" $body] || $stated ne $when} {
            continue
        }
        set start [string first "$kind (" $body]
        if {$start < 0} {
            error "$cell $group of $related when '$when' has no $kind"
        }
        set start [string first "values (" $body $start]
        set end [string first ");" $body $start]
        set rows {}
        foreach {- row} [regexp -all -inline {"([^"]*)"} [string range $body $start $end]] {
            lappend rows [split [string map {", " " "} $row] " "]
        }
        return $rows
    }
    error "$cell has no $group group of $related when '$when'"
}

proc pin_value {text cell pin key} {
    set pattern [string map [list PIN $pin KEY $key] {pin \("PIN"\) \{[^{}]*?\n            KEY : ([^;]+);}]
    if {![regexp $pattern [cell_body $text $cell] -> value]} {
        error "$cell pin $pin has no $key"
    }
    return $value
}

proc leakage_values {text cell} {
    set body [cell_body $text $cell]
    regexp {cell_leakage_power : ([^;]+);} $body -> mean
    set states {}
    foreach {- when value} [regexp -all -inline {when : "([^"]*)";\n\s+value : ([^;]+);} $body] {
        lappend states $when $value
    }
    return [list $mean $states]
}

# ----------------------------------------------------------------------
# Liberty from the hand-made data
# ----------------------------------------------------------------------
test liberty-1.1 {the hand-made data give a Liberty} -body {
    write_liberty [inputs 1.1]
} -match regexp -result {^0\nwrote [^\n]*/1\.1/out\.lib\nwritten$}

test liberty-1.2 {the first line says the file is generated} -body {
    set folder [inputs 1.2]
    write_liberty $folder
    lindex [split [read_file $folder/out.lib] \n] 0
} -match regexp -result {^/\* Generated by char/liberty\.tcl from the characteriser's data in [^ ]*/1\.2/data and the LEF in [^ ]*/1\.2/lef; do not edit\. \*/$}

test liberty-1.3 {areas come from the LEF SIZE} -body {
    set folder [inputs 1.3]
    edit $folder/lef/inv_1.lef "SIZE 0.960 BY 3.330 ;" "SIZE 1.440 BY 3.330 ;"
    write_liberty $folder
    set areas {}
    foreach {- cell area} [regexp -all -inline {cell \("(\w+)"\) \{\n\s+area : ([\d.]+)} [read_file $folder/out.lib]] {
        lappend areas $cell $area
    }
    return $areas
} -result {c2_1 15.9840000000 c2rn_1 19.1808000000 fill_1 1.5984000000 fill_2 3.1968000000 fill_4 6.3936000000 fill_8 12.7872000000 inv_1 4.7952000000 tap 1.5984000000}

test liberty-1.4 {c2_1 holds its state in a statetable} -body {
    set folder [inputs 1.4]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    list [regexp {statetable \("A B", "IQ"\)} $text] [regexp {state_function : "IQ";} $text] \
        [regexp {function : "!A";} $text]
} -result {1 1 1}

test liberty-1.5 {c2_1 arcs carry their conditions} -body {
    set folder [inputs 1.5]
    write_liberty $folder
    regexp -all -inline {related_pin : "\w";\n\s+timing_sense : "\w+";\n\s+timing_type : "\w+";\n\s+when : "[^"]*"} \
        [read_file $folder/out.lib]
} -match regexp -result {A.*positive_unate.*combinational.*"B".*A.*positive_unate.*"!B".*B.*positive_unate.*"A".*B.*positive_unate.*"!A"}

test liberty-1.6 {tap has pg_pins and no signal pin} -body {
    set folder [inputs 1.6]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    regexp {cell \("tap"\) \{(.*?)\n    \}} $text -> body
    list [regexp -all {pg_pin} $body] [regexp -all {\mpin \(} $body]
} -result {2 0}

# The hand-made inv_1 tables are planes. Rise delay is 0.012 + 0.30 slew
# + 6.0 load and rise transition 0.010 + 0.10 slew + 11.0 load, fall
# delay 0.010 + 0.20 slew + 4.0 load and fall transition 0.008 + 0.08
# slew + 7.5 load. At slew 0.16 and load 0.008 (row 4, column 4) that
# gives delays of 0.108 and 0.074 and transitions of 0.114 and 0.0808.
test liberty-1.7 {inv_1 transition tables are the data's, not the delays} -body {
    set folder [inputs 1.7]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    lmap kind {cell_rise rise_transition cell_fall fall_transition} {
        lindex [arc_table $text inv_1 timing A "" $kind] 4 4
    }
} -result {0.1080000000 0.1140000000 0.0740000000 0.0808000000}

test liberty-1.8 {every table of c2_1, c2rn_1 and inv_1 is the data's own} -body {
    set folder [inputs 1.8]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    set wrong {}
    foreach cell {c2_1 c2rn_1 inv_1} {
        foreach arc [dict get [read_file $folder/data/$cell.tcl] arcs] {
            set edge [dict get $arc edge]
            foreach {group kind key} [list timing cell_$edge delay timing ${edge}_transition transition \
                                          internal_power ${edge}_power energy] {
                set expected [lmap row [dict get $arc $key] {lmap value $row {format %.10f $value}}]
                set written [arc_table $text $cell $group [dict get $arc related] [dict get $arc when] $kind]
                if {$written ne $expected} {
                    lappend wrong "$cell [dict get $arc related] when '[dict get $arc when]' $kind"
                }
            }
        }
    }
    return $wrong
} -result {}

test liberty-1.9 {input capacitance is the data's, rise above fall} -body {
    set folder [inputs 1.9]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    lmap {cell pin} {c2_1 A c2_1 B inv_1 A} {
        lmap key {capacitance rise_capacitance fall_capacitance} {pin_value $text $cell $pin $key}
    }
} -result {{0.0021000000 0.0022000000 0.0020000000} {0.0020000000 0.0021000000 0.0019000000} {0.0017000000 0.0018000000 0.0016000000}}

test liberty-1.10 {input capacitance is the data's, fall above rise} -body {
    set folder [inputs 1.10]
    edit $folder/data/inv_1.tcl "rise_capacitance 0.0018 fall_capacitance 0.0016" \
                                "rise_capacitance 0.0015 fall_capacitance 0.0019"
    write_liberty $folder
    set text [read_file $folder/out.lib]
    lmap key {rise_capacitance fall_capacitance} {pin_value $text inv_1 A $key}
} -result {0.0015000000 0.0019000000}

# c2_1 states sum to 0.031 + 0.052 + 0.041 + 0.039 + 0.044 + 0.036 =
# 0.243 nW, so the mean is 0.0405. c2rn_1's ten states sum to 0.400 nW,
# a mean of 0.0400. inv_1 gives (0.0021 + 0.048) / 2 = 0.02505. The
# tap's one state is its own mean and has no when.
test liberty-1.11 {cell leakage is the mean of the states} -body {
    set folder [inputs 1.11]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    lmap cell {c2_1 c2rn_1 inv_1 tap} {leakage_values $text $cell}
} -result {{0.0405000000 {!A&!B&!Y 0.0310000000 A&B&Y 0.0520000000 A&!B&Y 0.0410000000 A&!B&!Y 0.0390000000 !A&B&Y 0.0440000000 !A&B&!Y 0.0360000000}} {0.0400000000 {!A&!B&!RN&!Y 0.0300000000 !A&B&!RN&!Y 0.0320000000 A&!B&!RN&!Y 0.0340000000 A&B&!RN&!Y 0.0360000000 !A&!B&RN&!Y 0.0380000000 !A&B&RN&!Y 0.0400000000 !A&B&RN&Y 0.0460000000 A&!B&RN&!Y 0.0420000000 A&!B&RN&Y 0.0480000000 A&B&RN&Y 0.0540000000}} {0.0250500000 {!A 0.0021000000 A 0.0480000000}} {0.0008000000 {}}}

test liberty-1.12 {limits are the last slew and the last load} -body {
    set folder [inputs 1.12]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    list [regexp -inline {default_max_transition : [^;]+;} $text] \
        [lsort -unique [regexp -all -inline {max_capacitance : [^;]+;} $text]]
} -result {{{default_max_transition : 0.6400000000;}} {{max_capacitance : 0.0320000000;}}}

# ----------------------------------------------------------------------
# c2rn_1 from the hand-made data
# ----------------------------------------------------------------------
proc statetable {text cell} {
    set body [cell_body $text $cell]
    if {![regexp {statetable \("([^"]*)", "([^"]*)"\) \{\s*table : "([^"]*)";} $body -> inputs node table]} {
        error "$cell has no statetable"
    }
    set rows [lmap row [split [string map [list "\\\n" ""] $table] ,] {string trim $row}]
    list $inputs $node $rows
}

# when, sense and tables of each timing group of a related pin
proc timing_groups {text cell related} {
    set found {}
    foreach body [groups [cell_body $text $cell] timing] {
        if {![regexp "related_pin : \"$related\";" $body]} {
            continue
        }
        set when [expr {[regexp {when : "([^"]*)";} $body -> found_when] ? $found_when : ""}]
        regexp {timing_sense : "([^"]*)";} $body -> sense
        set tables [regexp -all -inline {\m(?:cell|rise|fall)_(?:rise|fall|transition)\M} $body]
        lappend found [list $when $sense $tables]
    }
    return $found
}

test liberty-1.13 {c2rn_1 holds its state in a statetable of three inputs, RN low first} -body {
    set folder [inputs 1.13]
    write_liberty $folder
    statetable [read_file $folder/out.lib] c2rn_1
} -result {{A B RN} IQ {{- - L : - : L} {L L H : - : L} {H H H : - : H} {L H H : - : N} {H L H : - : N}}}

test liberty-1.14 {RN to Y rises when A&B and falls with no condition} -body {
    set folder [inputs 1.14]
    write_liberty $folder
    timing_groups [read_file $folder/out.lib] c2rn_1 RN
} -result {{A&B positive_unate {cell_rise rise_transition}} {{} positive_unate {cell_fall fall_transition}}}

test liberty-1.15 {the arcs of A and B carry RN in their conditions} -body {
    set folder [inputs 1.15]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    list [timing_groups $text c2rn_1 A] [timing_groups $text c2rn_1 B]
} -result {{{B&RN positive_unate {cell_rise rise_transition}} {!B&RN positive_unate {cell_fall fall_transition}}} {{A&RN positive_unate {cell_rise rise_transition}} {!A&RN positive_unate {cell_fall fall_transition}}}}

test liberty-1.16 {RN has its own capacitance and input energy} -body {
    set folder [inputs 1.16]
    write_liberty $folder
    set text [read_file $folder/out.lib]
    set body [cell_body $text c2rn_1]
    regexp {pin \("RN"\) \{.*?internal_power \(\) \{\s*rise_power \("scalar"\) \{\s*values \("([^"]*)"\);\s*\}\s*fall_power \("scalar"\) \{\s*values \("([^"]*)"\);} $body -> rise fall
    list [lmap key {capacitance rise_capacitance fall_capacitance} {pin_value $text c2rn_1 RN $key}] $rise $fall
} -result {{0.0013000000 0.0013000000 0.0012000000} 0.0004100000 0.0003300000}

# ----------------------------------------------------------------------
# data that must fail
# ----------------------------------------------------------------------
test liberty-2.1 {a missing data file fails} -body {
    set folder [inputs 2.1]
    file delete $folder/data/inv_1.tcl
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: missing data file [^\n]*/2\.1/data/inv_1\.tcl\nnone$}

test liberty-2.2 {a non-numeric table entry fails} -body {
    set folder [inputs 2.2]
    edit $folder/data/inv_1.tcl "\{0.018000 0.021000 0.027000 0.039000" "\{0.018000 O.021000 0.027000 0.039000"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl arc 0 \(A to Y rise\) delay row 0 entry is 'O\.021000', not a number\nnone$}

test liberty-2.3 {a 6x7 table fails} -body {
    set folder [inputs 2.3]
    edit $folder/data/inv_1.tcl \
        "\n            {0.207000 0.210000 0.216000 0.228000 0.252000 0.300000 0.396000}" ""
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl arc 0 \(A to Y rise\) delay has 6 rows, and the grid has 7 slews\nnone$}

test liberty-2.4 {a row of eight entries fails} -body {
    set folder [inputs 2.4]
    edit $folder/data/inv_1.tcl \
        "{0.207000 0.210000 0.216000 0.228000 0.252000 0.300000 0.396000}" \
        "{0.207000 0.210000 0.216000 0.228000 0.252000 0.300000 0.396000 0.500000}"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl arc 0 \(A to Y rise\) delay row 6 has 8 entries, and the grid has 7 loads\nnone$}

test liberty-2.5 {a missing table fails} -body {
    set folder [inputs 2.5]
    edit $folder/data/inv_1.tcl "        transition \{\n            \{0.016500" "        slope \{\n            \{0.016500"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl arc 0 has no transition\nnone$}

test liberty-2.6 {a file that is no Tcl dict fails} -body {
    set folder [inputs 2.6]
    edit $folder/data/inv_1.tcl "\{when A value 0.0480\}\}" "\{when A value 0.0480\}"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl is not a Tcl dict\nnone$}

test liberty-2.7 {a supply that differs from the corner's name fails} -body {
    set folder [inputs 2.7]
    edit $folder/data/inv_1.tcl "vdd 1.80" "vdd 1.79"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl gives vdd 1\.79, and corner tt_025C_1v80 has 1\.80\nnone$}

test liberty-2.8 {data of a cell with no stated logic fails} -body {
    set folder [inputs 2.8]
    file copy $folder/data/inv_1.tcl $folder/data/nocell_1.tcl
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/nocell_1\.tcl: no logic is stated for cell nocell_1 in char/cells\.tcl\nnone$}

test liberty-2.9 {a missing data folder fails} -body {
    set folder [inputs 2.9]
    file delete -force $folder/data
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: missing data folder [^\n]*/2\.9/data\nnone$}

# ----------------------------------------------------------------------
# data against the cell table
# ----------------------------------------------------------------------
test liberty-2.10 {a missing arc fails} -body {
    set folder [inputs 2.10]
    change $folder/data/c2_1.tcl {apply {data {dict set data arcs [lrange [dict get $data arcs] 0 2]}}}
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl has no arc from B to Y fall when '!A', which char/cells\.tcl lists for c2_1\nnone$}

test liberty-2.11 {an arc that the cell table does not list fails} -body {
    set folder [inputs 2.11]
    change $folder/data/c2_1.tcl {apply {data {
        set arcs [dict get $data arcs]
        lappend arcs [dict replace [lindex $arcs 0] when !B]
        dict set data arcs $arcs
    }}}
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl arc 4 runs from A to Y rise when '!B', which char/cells\.tcl does not list for c2_1\nnone$}

test liberty-2.12 {a missing leakage state fails} -body {
    set folder [inputs 2.12]
    edit $folder/data/c2_1.tcl " \{when A&B&Y value 0.0520\}" ""
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl has no leakage state when 'A&B&Y', which char/cells\.tcl lists for c2_1\nnone$}

test liberty-2.13 {a leakage state that the cell table does not list fails} -body {
    set folder [inputs 2.13]
    edit $folder/data/c2_1.tcl "\{when A&B&Y value 0.0520\}" "\{when A&B&Y value 0.0520\} \{when A&B&!Y value 0.0500\}"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl gives leakage when 'A&B&!Y', which char/cells\.tcl does not list for c2_1\nnone$}

test liberty-2.14 {a repeated leakage state fails} -body {
    set folder [inputs 2.14]
    edit $folder/data/inv_1.tcl "\{when A value 0.0480\}" "\{when A value 0.0480\} \{when A value 0.0470\}"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl repeats the leakage state when 'A'\nnone$}

test liberty-2.15 {a leakage just under zero fails} -body {
    set folder [inputs 2.15]
    edit $folder/data/c2_1.tcl "value 0.0360" "value -0.000001"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl gives leakage when '!A&B&!Y' of -0\.000001 nW, below zero\nnone$}

# With the 0.036 state at zero the c2_1 states sum to 0.207, so the mean
# is 0.0345.
test liberty-2.16 {a leakage of zero passes} -body {
    set folder [inputs 2.16]
    edit $folder/data/c2_1.tcl "value 0.0360" "value 0"
    write_liberty $folder
    lindex [leakage_values [read_file $folder/out.lib] c2_1] 0
} -result 0.0345000000

# The data of the first review: the B to Y fall arc removed and two of
# the six states kept, one of them at -5.0 nW.
test liberty-2.17 {the review's incomplete c2_1 data fail} -body {
    set folder [inputs 2.17]
    change $folder/data/c2_1.tcl {apply {data {
        dict set data arcs [lrange [dict get $data arcs] 0 2]
        dict set data leakage {{when A&B&Y value 0.0400} {when !A&!B&!Y value -5.0}}
    }}}
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl has no arc from B to Y fall when '!A', which char/cells\.tcl lists for c2_1\nnone$}

test liberty-2.18 {a pin without rise capacitance fails} -body {
    set folder [inputs 2.18]
    edit $folder/data/c2_1.tcl "capacitance 0.0020 rise_capacitance 0.0021 fall_capacitance 0.0019" \
                               "capacitance 0.0020 fall_capacitance 0.0019"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl pin B has no rise_capacitance\nnone$}

test liberty-2.19 {a fall capacitance of zero fails} -body {
    set folder [inputs 2.19]
    edit $folder/data/inv_1.tcl "fall_capacitance 0.0016" "fall_capacitance 0"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl pin A fall_capacitance is 0, not above zero\nnone$}

test liberty-2.20 {an input pin left out fails} -body {
    set folder [inputs 2.20]
    edit $folder/data/c2_1.tcl " B \{direction input capacitance 0.0020 rise_capacitance 0.0021 fall_capacitance 0.0019\}" ""
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl has pins \{A Y\}, and c2_1 has \{A B Y\}\nnone$}

test liberty-2.21 {a transition table of six rows fails} -body {
    set folder [inputs 2.21]
    edit $folder/data/inv_1.tcl \
        "\n            {0.079500 0.085000 0.096000 0.118000 0.162000 0.250000 0.426000}" ""
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl arc 0 \(A to Y rise\) transition has 6 rows, and the grid has 7 slews\nnone$}

test liberty-2.22 {a transition of zero fails} -body {
    set folder [inputs 2.22]
    edit $folder/data/inv_1.tcl "\{0.012550 0.016300" "\{0.012550 0.000000"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/inv_1\.tcl arc 1 \(A to Y fall\) transition row 0 holds 0\.000000, not above zero\nnone$}

test liberty-2.23 {loads in falling order fail} -body {
    set folder [inputs 2.23]
    edit $folder/data/c2_1.tcl "loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}" \
                               "loads {0.032 0.016 0.008 0.004 0.002 0.001 0.0005}"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: [^\n]*/c2_1\.tcl loads does not rise from zero or more: 0\.032 0\.016 [^\n]*\nnone$}

# ----------------------------------------------------------------------
# LEF and grid
# ----------------------------------------------------------------------
test liberty-3.1 {a cell with no LEF fails} -body {
    set folder [inputs 3.1]
    file delete $folder/lef/c2_1.lef
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: cell c2_1 has no LEF \([^\n]*/3\.1/lef/c2_1\.lef\)\nnone$}

test liberty-3.2 {a load of the second cell that differs fails} -body {
    set folder [inputs 3.2]
    edit $folder/data/inv_1.tcl "loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}" \
                                "loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.031}"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: the grid of inv_1 differs from that of c2_1 \(slews [^\n]*, loads \{[^\n]* 0\.031\} against \{[^\n]* 0\.032\}\)\nnone$}

test liberty-3.3 {a slew of the first cell that differs fails} -body {
    set folder [inputs 3.3]
    edit $folder/data/c2_1.tcl "slews \{0.01 0.02 0.04" "slews \{0.01 0.03 0.04"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: the grid of c2rn_1 differs from that of c2_1 \(slews \{0\.01 0\.02 [^\n]*\} against \{0\.01 0\.03 [^\n]*\}, [^\n]*\)\nnone$}

test liberty-3.4 {the grid of the cell with no arc is compared too} -body {
    set folder [inputs 3.4]
    edit $folder/data/tap.tcl "loads \{0.0005 0.001" "loads \{0.0006 0.001"
    write_liberty $folder
} -match regexp -result {^1\nliberty\.tcl: the grid of tap differs from that of c2_1 [^\n]*\nnone$}

# ----------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------
test liberty-4.1 {OpenSTA reads the Liberty with no warning} -body {
    set folder [inputs 4.1]
    write_liberty $folder
    set script [file join $folder sta.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $folder/out.lib"
    puts $channel {puts "CELLS [llength [get_lib_cells */*]]"}
    close $channel
    set result [run [list sta -no_splash -no_init -exit $script]]
    list [lindex [split $result \n] 0] [regexp -all -line -nocase {^\[?(warning|error)} $result] \
        [regexp -line {^CELLS 8$} $result]
} -result {0 0 1}

test liberty-4.2 {Yosys reads the Liberty} -body {
    set folder [inputs 4.2]
    write_liberty $folder
    run [list yosys -q -p "read_liberty -lib $folder/out.lib"]
} -result 0

# ----------------------------------------------------------------------
# interpolation at the reference point
# ----------------------------------------------------------------------
# Worked out inside the cell at slews 0.05 to 0.1 and loads 0.005 to 0.01:
# across 0.18, along 0.8, rows 0.372 and 0.484, so 0.39216.
set slews {0.01 0.05 0.1}
set loads {0.001 0.005 0.01}
set rows  {{0.10 0.20 0.30} {0.14 0.26 0.40} {0.20 0.34 0.52}}

test liberty-5.1 {interpolation between grid lines} -body {
    format %.6f [verilog::interpolate $slews $loads $rows 0.059 0.009]
} -result 0.392160

test liberty-5.2 {interpolation on a slew grid line} -body {
    format %.6f [verilog::interpolate $slews $loads $rows 0.05 0.009]
} -result 0.372000

test liberty-5.3 {interpolation on a grid point} -body {
    format %.6f [verilog::interpolate $slews $loads $rows 0.05 0.005]
} -result 0.260000

test liberty-5.4 {interpolation at the last slew and load} -body {
    format %.6f [verilog::interpolate $slews $loads $rows 0.1 0.01]
} -result 0.520000

test liberty-5.5 {a slew just past the last one fails} -body {
    verilog::interpolate $slews $loads $rows 0.1001 0.009
} -returnCodes error -result {the reference slew 0.1001 lies outside the table's 0.01 to 0.1}

test liberty-5.6 {a load just under the first one fails} -body {
    verilog::interpolate $slews $loads $rows 0.059 0.0009
} -returnCodes error -result {the reference load 0.0009 lies outside the table's 0.001 to 0.01}

# ----------------------------------------------------------------------
# conditions
# ----------------------------------------------------------------------
test liberty-5.7 {a when reads the same in Verilog} -body {
    verilog::condition "!A&(B|!Y)" {A B Y} c2_1
} -result {!A&(B|!Y)}

test liberty-5.8 {* and + become & and |} -body {
    verilog::condition "A*B+!A" {A B Y} c2_1
} -result {A&B|!A}

test liberty-5.9 {terms joined by a space fail} -body {
    verilog::condition "A !B" {A B Y} c2_1
} -returnCodes error -result {c2_1: when 'A !B' joins terms by a space; write & between them}

test liberty-5.10 {a when that names no port fails} -body {
    verilog::condition "A&C" {A B Y} c2_1
} -returnCodes error -result {c2_1: when 'A&C' names C, which is no port of the model}

# ----------------------------------------------------------------------
# timed Verilog models
# ----------------------------------------------------------------------
proc write_models {folder} {
    write_liberty $folder
    run [list [info nameofexecutable] $::modeller -lib $folder/out.lib -models $folder/models \
             -output $folder/verilog]
}

# The hand-made inv_1 tables are planes: rise 0.012 + 0.30 slew + 6.0 load
# and fall 0.010 + 0.20 slew + 4.0 load, so 0.0837 and 0.0578 ns at the
# reference. Those of c2_1 give 0.11365 (A rise), 0.0907 (A fall),
# 0.11724 (B rise) and 0.0875 (B fall).
test liberty-6.1 {inv_1 delays are the tables at the reference point} -body {
    set folder [inputs 6.1]
    write_models $folder
    regexp -inline {    specify\n[^\n]*\n    endspecify} [read_file $folder/verilog/inv_1.v]
} -result [list "    specify\n        (A => Y) = (0.084, 0.058);\n    endspecify"]

test liberty-6.2 {c2_1 paths are conditional, one edge each} -body {
    set folder [inputs 6.2]
    write_models $folder
    regexp -all -inline -line {^\s+if .*$} [read_file $folder/verilog/c2_1.v]
} -result [list \
    {        if (B)  (A => Y) = (0.114, 0.114);} \
    {        if (!B) (A => Y) = (0.091, 0.091);} \
    {        if (A)  (B => Y) = (0.117, 0.117);} \
    {        if (!A) (B => Y) = (0.088, 0.088);}]

test liberty-6.3 {each model says it is generated and from where} -body {
    set folder [inputs 6.3]
    write_models $folder
    lmap cell {inv_1 c2_1 c2rn_1 tap} {
        set lines [split [read_file $folder/verilog/$cell.v] \n]
        regexp "^// Generated by char/verilog\\.tcl from \[^\n\]*/6\\.3/models/$cell/$cell\\.v and the typical\n// Liberty \[^\n\]*/6\\.3/out\\.lib; do not edit\\.\$" \
            [join [lrange $lines 0 1] \n]
    }
} -result {1 1 1 1}

test liberty-6.4 {each model states the reference point and timescale} -body {
    set folder [inputs 6.4]
    write_models $folder
    set text [read_file $folder/verilog/c2_1.v]
    list [regexp {input slew of 0\.059 ns and a load of\n// 0\.009 pF} $text] \
        [regexp {`timescale 1ns / 1ps} $text]
} -result {1 1}

test liberty-6.5 {Icarus compiles each model} -body {
    set folder [inputs 6.5]
    write_models $folder
    lmap cell {inv_1 c2_1 c2rn_1 tap} {
        run [list iverilog -g2012 -o $folder/$cell.vvp $folder/verilog/$cell.v]
    }
} -result {0 0 0 0}

# Yosys keeps specify delays as integers, so it warns once for each real
# value and stores it as a string. No other warning may appear.
test liberty-6.6 {Yosys reads each model with -specify} -body {
    set folder [inputs 6.6]
    write_models $folder
    lmap cell {inv_1 c2_1 c2rn_1 tap} {
        set result [run [list yosys -q -p "read_verilog -specify $folder/verilog/$cell.v"]]
        set others [lsearch -all -inline -not -regexp [lrange [split $result \n] 1 end] \
                        {Warning: Replacing floating point parameter \$specify\$\d+\.T_(RISE|FALL)_(MIN|TYP|MAX) = [\d.]+ with string\.$}]
        list [lindex [split $result \n] 0] $others
    }
} -result {{0 {}} {0 {}} {0 {}} {0 {}}}

test liberty-6.7 {Icarus applies the delays with -gspecify} -body {
    set folder [inputs 6.8]
    write_models $folder
    set bench [file join $folder bench.v]
    set channel [open $bench w]
    puts $channel {`timescale 1ns / 1ps
module bench;
    reg  a = 1'b0, b = 1'b0;
    wire y, y_c;
    inv_1 inverter (.A(a), .Y(y));
    c2_1  element  (.A(a), .B(b), .Y(y_c));
    always @(y)   $display("inv_1 %.3f %b", $realtime, y);
    always @(y_c) $display("c2_1 %.3f %b", $realtime, y_c);
    initial begin
        #1 a = 1'b1;
        #1 b = 1'b1;
        #1 a = 1'b0;
        #1 b = 1'b0;
        #1 $finish;
    end
endmodule}
    close $channel
    run [list iverilog -g2012 -gspecify -o $folder/bench.vvp $bench \
             $folder/verilog/inv_1.v $folder/verilog/c2_1.v]
    lsearch -all -inline -regexp [lrange [split [run [list vvp -n $folder/bench.vvp]] \n] 1 end] \
        {^(inv_1|c2_1) [1-9]}
} -result {{inv_1 1.058 0} {c2_1 2.117 1} {inv_1 3.084 1} {c2_1 4.088 0}}

# The hand-made c2rn_1 tables are planes in slew and load. Delays are
#   A rise   0.040 + 0.30 slew + 7.0 load, 0.1207 ns at the reference
#   A fall   0.036 + 0.25 slew + 5.2 load, 0.09755 ns
#   B rise   0.043 + 0.32 slew + 7.2 load, 0.12668 ns
#   B fall   0.033 + 0.22 slew + 5.0 load, 0.09098 ns
#   RN rise  0.050 + 0.20 slew + 7.5 load, 0.1293 ns
#   RN fall  0.080 + 0.35 slew + 6.5 load, 0.15915 ns
# Only the RN rise path is conditional with one edge where the same pins
# have a path with no condition, so it alone takes 0.159 for its fall.
proc specify_lines {path} {
    regexp -all -inline -line {^.*=> Y\) = .*;$} [read_file $path]
}

test liberty-6.8 {c2rn_1's RN rise path takes its fall from RN's path with no condition} -body {
    set folder [inputs c2rn-6.8]
    write_models $folder
    specify_lines $folder/verilog/c2rn_1.v
} -result [list \
    {        if (B&RN)  (A => Y) = (0.121, 0.121);} \
    {        if (!B&RN) (A => Y) = (0.098, 0.098);} \
    {        if (A&RN)  (B => Y) = (0.127, 0.127);} \
    {        if (!A&RN) (B => Y) = (0.091, 0.091);} \
    {        if (A&B)   (RN => Y) = (0.129, 0.159);} \
    {                   (RN => Y) = (0.159, 0.159);}]

test liberty-6.9 {the same with the path of no condition first} -body {
    set folder [inputs c2rn-6.9]
    change $folder/data/c2rn_1.tcl {apply {data {
        set arcs [dict get $data arcs]
        dict set data arcs [concat [lrange $arcs 0 3] [list [lindex $arcs 5] [lindex $arcs 4]]]
    }}}
    write_models $folder
    lrange [specify_lines $folder/verilog/c2rn_1.v] 4 end
} -result [list \
    {                   (RN => Y) = (0.159, 0.159);} \
    {        if (A&B)   (RN => Y) = (0.129, 0.159);}]

# The path with no condition is given a rise table in place of its fall,
# so it has no fall to lend.
test liberty-6.10 {a path with no condition and no fall lends nothing} -body {
    set folder [inputs c2rn-6.10]
    write_liberty $folder
    edit $folder/out.lib "related_pin : \"RN\";\n                timing_sense : \"positive_unate\";\n                timing_type : \"combinational\";\n                cell_fall (" \
                         "related_pin : \"RN\";\n                timing_sense : \"positive_unate\";\n                timing_type : \"combinational\";\n                cell_rise ("
    set result [run [list [info nameofexecutable] $modeller -lib $folder/out.lib -models $folder/models \
                         -output $folder/verilog c2rn_1]]
    list [lindex [split $result \n] 0] [lrange [specify_lines $folder/verilog/c2rn_1.v] 4 end]
} -result [list 0 [list \
    {        if (A&B)   (RN => Y) = (0.129, 0.129);} \
    {                   (RN => Y) = (0.159, 0.159);}]]

# RN's rise is made 0.1 ns slower everywhere, 0.2293 ns at the
# reference, so that it is greater than RN's fall of 0.159.
test liberty-6.13 {the path with no condition takes a conditional rise greater than its fall} -body {
    set folder [inputs c2rn-6.13]
    change $folder/data/c2rn_1.tcl {apply {data {
        set arcs [dict get $data arcs]
        set arc [lindex $arcs 4]
        dict set arc delay [lmap row [dict get $arc delay] {lmap value $row {expr {$value + 0.1}}}]
        dict set data arcs [lreplace $arcs 4 4 $arc]
    }}}
    write_models $folder
    lrange [specify_lines $folder/verilog/c2rn_1.v] 4 end
} -result [list \
    {        if (A&B)   (RN => Y) = (0.229, 0.159);} \
    {                   (RN => Y) = (0.229, 0.159);}]

# A's rise is made 0.1 ns slower, 0.2207 ns at the reference. In the
# Liberty the A fall group when !B&RN is turned into a rise, 0.098 ns,
# and RN's path with no condition into one of A, with its fall of 0.159,
# so that A has two conditional rises and a path with no condition.
proc two_rises {case swapped} {
    set folder [inputs $case]
    change $folder/data/c2rn_1.tcl [list apply {{swapped data} {
        set arcs [dict get $data arcs]
        set arc [lindex $arcs 0]
        dict set arc delay [lmap row [dict get $arc delay] {lmap value $row {expr {$value + 0.1}}}]
        set arcs [lreplace $arcs 0 0 $arc]
        if {$swapped} {
            set arcs [concat [list [lindex $arcs 1] [lindex $arcs 0]] [lrange $arcs 2 end]]
        }
        dict set data arcs $arcs
    }} $swapped]
    write_liberty $folder
    set tail "timing_sense : \"positive_unate\";\n                timing_type : \"combinational\";\n                "
    edit $folder/out.lib "when : \"!B&RN\";\n                sdf_cond : \"!B&RN\";\n                cell_fall (" \
                         "when : \"!B&RN\";\n                sdf_cond : \"!B&RN\";\n                cell_rise ("
    edit $folder/out.lib "related_pin : \"RN\";\n                ${tail}cell_fall (" \
                         "related_pin : \"A\";\n                ${tail}cell_fall ("
    set result [run [list [info nameofexecutable] $::modeller -lib $folder/out.lib -models $folder/models \
                         -output $folder/verilog c2rn_1]]
    list [lindex [split $result \n] 0] [lsearch -all -inline [specify_lines $folder/verilog/c2rn_1.v] {*(A => Y)*}]
}

test liberty-6.14 {the path with no condition takes the greatest of two conditional rises, greater first} -body {
    two_rises c2rn-6.14 0
} -result [list 0 [list \
    {        if (B&RN)  (A => Y) = (0.221, 0.159);} \
    {        if (!B&RN) (A => Y) = (0.098, 0.159);} \
    {                   (A => Y) = (0.221, 0.159);}]]

test liberty-6.15 {the path with no condition takes the greatest of two conditional rises, greater last} -body {
    two_rises c2rn-6.15 1
} -result [list 0 [list \
    {        if (!B&RN) (A => Y) = (0.098, 0.159);} \
    {        if (B&RN)  (A => Y) = (0.221, 0.159);} \
    {                   (A => Y) = (0.221, 0.159);}]]

test liberty-6.11 {the notice names the lent edge only where a path takes one} -body {
    set folder [inputs c2rn-6.11]
    write_models $folder
    lmap cell {c2_1 c2rn_1} {
        lsearch -all -inline -regexp [split [read_file $folder/verilog/$cell.v] \n] {^// (A path|delay for both|condition, a|other edge, and|its own and)}
    }
} -result [list \
    [list {// A path whose Liberty arc has one output edge only gives that edge's} \
          {// delay for both.}] \
    [list {// A path whose Liberty arc has one output edge only gives that edge's} \
          {// delay for both. Where the same pins also have a path with no} \
          {// condition, a conditional path takes that path's delay for its} \
          {// other edge, and the path with no condition takes the greater of} \
          {// its own and the conditional paths' delays for its other edge.}]]

test liberty-6.12 {Icarus gives RN's fall its own delay while A&B holds} -body {
    set folder [inputs c2rn-6.12]
    write_models $folder
    set bench [file join $folder bench.v]
    set channel [open $bench w]
    puts $channel {`timescale 1ns / 1ps
module bench;
    reg  a = 1'b0, b = 1'b0, rn = 1'b0;
    wire y;
    c2rn_1 element (.A(a), .B(b), .RN(rn), .Y(y));
    always @(y) $display("c2rn_1 %.3f %b", $realtime, y);
    initial begin
        #1 a = 1'b1; b = 1'b1;
        #1 rn = 1'b1;
        #1 rn = 1'b0;
        #1 rn = 1'b1;
        #1 a = 1'b0;
        #1 rn = 1'b0;
        #1 $finish;
    end
endmodule}
    close $channel
    run [list iverilog -g2012 -gspecify -o $folder/bench.vvp $bench $folder/verilog/c2rn_1.v]
    lsearch -all -inline -regexp [lrange [split [run [list vvp -n $folder/bench.vvp]] \n] 1 end] \
        {^c2rn_1 [1-9]}
} -result {{c2rn_1 2.129 1} {c2rn_1 3.159 0} {c2rn_1 4.129 1} {c2rn_1 6.159 0}}

# ----------------------------------------------------------------------
# models that must fail
# ----------------------------------------------------------------------
# The slews start past the reference point in every cell, so the grid
# still agrees and only the model fails. At 0.059 itself it passes.
test liberty-7.1 {a reference slew under the grid fails} -body {
    set folder [inputs 7.1]
    foreach cell {inv_1 c2_1 c2rn_1 tap fill_1 fill_2 fill_4 fill_8} {
        edit $folder/data/$cell.tcl "slews \{0.01 0.02 0.04 0.08" "slews \{0.0591 0.07 0.075 0.08"
    }
    set result [write_models $folder]
    list $result [glob -nocomplain $folder/verilog/*.v]
} -match regexp -result {^\{1\nverilog\.tcl: c2_1: A to Y when B cell_rise: the reference slew 0\.059 lies outside the table's 0\.0591 to 0\.64\} \{\}$}

test liberty-7.2 {a grid that starts at the reference slew passes} -body {
    set folder [inputs 7.2]
    foreach cell {inv_1 c2_1 c2rn_1 tap fill_1 fill_2 fill_4 fill_8} {
        edit $folder/data/$cell.tcl "slews \{0.01 0.02 0.04 0.08" "slews \{0.059 0.07 0.075 0.08"
    }
    lindex [split [write_models $folder] \n] 0
} -result 0

test liberty-7.3 {a missing Liberty fails and removes older models} -body {
    set folder [inputs 7.3]
    file mkdir $folder/verilog
    close [open $folder/verilog/inv_1.v w]
    set result [run [list [info nameofexecutable] $modeller -lib $folder/none.lib \
                         -output $folder/verilog inv_1]]
    list $result [glob -nocomplain $folder/verilog/*.v]
} -match regexp -result {^\{1\nverilog\.tcl: missing file [^\n]*/7\.3/none\.lib\} \{\}$}

test liberty-7.4 {a cell with no model source fails} -body {
    set folder [inputs 7.4]
    write_liberty $folder
    file delete -force $folder/models/inv_1
    run [list [info nameofexecutable] $modeller -lib $folder/out.lib -models $folder/models \
             -output $folder/verilog inv_1]
} -match regexp -result {^1\nverilog\.tcl: missing file [^\n]*/7\.4/models/inv_1/inv_1\.v$}

# ----------------------------------------------------------------------
# the kit's cells
# ----------------------------------------------------------------------
# The data of the kit's cells were written by char/run.tcl -kit at tt.
# Their areas come from the kit's own LEF, where it lies under PDK_ROOT.
set kit_data [file join $root tests cases lib_char_kit tt_025C_1v80]

proc write_kit {case args} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set output [file join $folder out.lib]
    set result [run [list [info nameofexecutable] $::writer tt_025C_1v80 -kit \
                         -data $::kit_data -output $output {*}$args]]
    return [list $result $output]
}

# Matching lines, trimmed and without quotes, braces and parentheses.
proc lines_like {path pattern} {
    set found {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp $pattern $line]} {
            lappend found [string trim [string map {\" "" \{ "" ( "" ) "" ; ""} $line]]
        }
    }
    return $found
}

test liberty-8.1 {the kit's cells make a library of their own, with the kit's areas} -body {
    lassign [write_kit 8.1] result output
    list [lindex [split $result \n] 0] [lines_like $output {^(library|cell|area) }]
} -result {0 {{library throughfifo_reference__tt_025C_1v80} {cell sky130_fd_sc_hd__buf_2} {area : 5.0048000000} {cell sky130_fd_sc_hd__inv_1} {area : 3.7536000000} {cell sky130_fd_sc_hd__maj3_1} {area : 10.0096000000}}}

test liberty-8.2 {body pins are wells, mapped to their supplies} -body {
    lassign [write_kit 8.2] result output
    set body [cell_body [read_file $output] sky130_fd_sc_hd__inv_1]
    set pins {}
    foreach {- pin type} [regexp -all -inline {pg_pin \("(\w+)"\) \{\s*pg_type : "(\w+)"} $body] {
        lappend pins $pin $type
    }
    list [lines_like $output {^voltage_map }] $pins
} -result {{{voltage_map VPWR, 1.8000000000} {voltage_map VGND, 0.0000000000} {voltage_map VPB, 1.8000000000} {voltage_map VNB, 0.0000000000}} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}}

test liberty-8.3 {the library's own cells have no body pins} -body {
    set folder [inputs 8.3]
    write_liberty $folder
    list [lines_like $folder/out.lib {^voltage_map }] [llength [lines_like $folder/out.lib {^pg_type : "(nwell|pwell)"}]]
} -result {{{voltage_map VPWR, 1.8000000000} {voltage_map VGND, 0.0000000000}} 0}

test liberty-8.4 {a kit LEF without one of the cells fails} -body {
    lassign [write_kit 8.4 -lef [file join $root tests cases kit_lef_without_maj3.lef]] result output
    list $result [file exists $output]
} -match glob -result {{1
liberty.tcl: */tests/cases/kit_lef_without_maj3.lef has no MACRO sky130_fd_sc_hd__maj3_1} 0}

test liberty-8.5 {the kit's library without PDK_ROOT fails} -body {
    set folder [file join $scratch 8.5]
    file mkdir $folder
    run [list env -u PDK_ROOT [info nameofexecutable] $writer tt_025C_1v80 -kit \
             -data $kit_data -output $folder/out.lib]
} -result {1
liberty.tcl: PDK_ROOT is not set, so the kit's LEF cannot be found}

file delete -force $scratch
cleanupTests
