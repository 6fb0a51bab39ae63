#!/usr/bin/env tclsh
# ======================================================================
# char.tcl    characterise one cell at one corner in ngspice
# ======================================================================

namespace eval char {
    variable here     [file dirname [file normalize [info script]]]
    variable root     [file dirname $here]
    variable ngspice  ngspice
    variable models   sky130A/libs.tech/combined/sky130.lib.spice
}
source [file join $char::here grid.tcl]
source [file join $char::here cells.tcl]

namespace eval char {

    # ------------------------------------------------------------------
    # logic
    # ------------------------------------------------------------------
    proc logic {text levels} {
        set script ""
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text] {
            if {[regexp {^[A-Za-z_]} $token]} {
                if {![dict exists $levels $token]} {
                    error "the expression '$text' names $token, which is no pin of the cell"
                }
                append script [dict get $levels $token] " "
                continue
            }
            switch -- $token {
                !       {append script "! "}
                &       {append script "&& "}
                |       {append script "|| "}
                ( - )   {append script "$token "}
                default {error "cannot read '$token' in the expression '$text'"}
            }
        }
        if {[string trim $script] eq ""} {
            return 1
        }
        if {[catch {expr "!!($script)"} value]} {
            error "cannot read the expression '$text'"
        }
        return $value
    }

    proc vectors {pins} {
        set found [list {}]
        foreach pin $pins {
            set longer {}
            foreach vector $found {
                lappend longer [dict replace $vector $pin 0] [dict replace $vector $pin 1]
            }
            set found $longer
        }
        return $found
    }

    proc show {cell levels} {
        set words {}
        foreach pin [concat [dict get $cell inputs] [dict get $cell outputs]] {
            lappend words $pin=[dict get $levels $pin]
        }
        return [join $words " "]
    }

    proc only {levels pins} {
        set vector {}
        foreach pin $pins {
            dict set vector $pin [dict get $levels $pin]
        }
        return $vector
    }

    # ------------------------------------------------------------------
    # cell table
    # ------------------------------------------------------------------
    # The library's cells are extracted under signoff/cells.toml and the
    # kit's cells under signoff/reference.toml.
    proc cell {name} {
        if {[dict exists $::cells::table $name]} {
            set cell [dict get $::cells::table $name]
            dict set cell configuration signoff/cells.toml
        } elseif {[dict exists $::cells::kit $name]} {
            set cell [dict get $::cells::kit $name]
            dict set cell configuration signoff/reference.toml
        } else {
            error "$name is not in char/cells.tcl"
        }
        foreach key {inputs outputs power ground legal function arcs leakage} {
            if {![dict exists $cell $key]} {
                error "$name in char/cells.tcl has no $key"
            }
        }
        dict set cell name $name
        dict for {pin supply} [bias $cell] {
            if {$supply ni [list [dict get $cell power] [dict get $cell ground]]} {
                error "$name in char/cells.tcl ties its body pin $pin to $supply, which is no supply of the cell"
            }
        }
        set pins [concat [dict get $cell inputs] [dict get $cell outputs]]
        if {[lsort [dict keys [dict get $cell function]]] ne [lsort [dict get $cell outputs]]} {
            error "$name in char/cells.tcl needs one function for each output"
        }
        foreach arc [dict get $cell arcs] {
            foreach key {related pin edge when} {
                if {![dict exists $arc $key]} {
                    error "$name in char/cells.tcl has an arc without $key: $arc"
                }
            }
            if {[dict get $arc related] ni [dict get $cell inputs]
                || [dict get $arc pin] ni [dict get $cell outputs]
                || [dict get $arc edge] ni {rise fall}} {
                error "$name in char/cells.tcl has an arc that names no input, output or edge: $arc"
            }
            if {[dict exists $arc type] && [dict get $arc type] ni {combinational rising_edge falling_edge}} {
                error "$name in char/cells.tcl has an arc of the unknown type '[dict get $arc type]': $arc"
            }
        }
        foreach constraint [constraints $cell] {
            foreach key {pin related type edge} {
                if {![dict exists $constraint $key]} {
                    error "$name in char/cells.tcl has a constraint without $key: $constraint"
                }
            }
            if {[dict get $constraint pin] ni [dict get $cell inputs]
                || [dict get $constraint related] ni [dict get $cell inputs]
                || [dict get $constraint pin] eq [dict get $constraint related]
                || [dict get $constraint type] ni {setup_rising setup_falling hold_rising hold_falling}
                || [dict get $constraint edge] ni {rise fall}} {
                error "$name in char/cells.tcl has a constraint that names no two inputs, type or edge: $constraint"
            }
        }
        foreach pulse [pulses $cell] {
            if {![dict exists $pulse pin] || ![dict exists $pulse level]
                || [dict get $pulse pin] ni [dict get $cell inputs]
                || [dict get $pulse level] ni {high low}} {
                error "$name in char/cells.tcl has a pulse that names no input or level: $pulse"
            }
        }
        return $cell
    }

    proc constraints {cell} {
        expr {[dict exists $cell constraints] ? [dict get $cell constraints] : {}}
    }

    proc pulses {cell} {
        expr {[dict exists $cell pulses] ? [dict get $cell pulses] : {}}
    }

    proc arc_name {arc} {
        set name "[dict get $arc related]->[dict get $arc pin] [dict get $arc edge]"
        if {[dict get $arc when] ne ""} {
            append name " when [dict get $arc when]"
        }
        return $name
    }

    # ------------------------------------------------------------------
    # reachable states
    # ------------------------------------------------------------------
    # A state is the inputs and the outputs' present levels. Its path is
    # the shortest run of input vectors that reaches it from a vector
    # whose outputs do not depend on what was stored before.
    proc settle {cell levels} {
        set rounds [expr {[llength [dict get $cell outputs]] + 4}]
        for {set round 0} {$round < $rounds} {incr round} {
            set next $levels
            dict for {output text} [dict get $cell function] {
                dict set next $output [logic $text $levels]
            }
            if {$next eq $levels} {
                return $levels
            }
            set levels $next
        }
        error "[dict get $cell name]: its function does not settle from [show $cell $levels]"
    }

    proc explore {cell} {
        set inputs [dict get $cell inputs]
        set states {}
        set queue {}
        foreach vector [vectors $inputs] {
            if {![logic [dict get $cell legal] $vector]} {
                continue
            }
            set ends {}
            foreach guess [vectors [dict get $cell outputs]] {
                lappend ends [settle $cell [dict merge $vector $guess]]
            }
            if {[llength [lsort -unique $ends]] != 1} {
                continue
            }
            set key [show $cell [lindex $ends 0]]
            if {![dict exists $states $key]} {
                dict set states $key [list levels [lindex $ends 0] path [list $vector]]
                lappend queue $key
            }
        }
        if {![llength $queue]} {
            error "[dict get $cell name]: no legal input vector sets its outputs"
        }

        while {[llength $queue]} {
            set queue [lassign $queue key]
            set levels [dict get $states $key levels]
            set path [dict get $states $key path]
            foreach pin $inputs {
                set moved [dict replace $levels $pin [expr {1 - [dict get $levels $pin]}]]
                set vector [only $moved $inputs]
                if {![logic [dict get $cell legal] $vector]} {
                    continue
                }
                set after [settle $cell $moved]
                set next [show $cell $after]
                if {![dict exists $states $next]} {
                    dict set states $next [list levels $after path [concat $path [list $vector]]]
                    lappend queue $next
                }
            }
        }
        return $states
    }

    # Each move of one input from a reachable state, with the levels
    # before and after it.
    proc moves {cell states pin} {
        set found {}
        dict for {key state} $states {
            set levels [dict get $state levels]
            set moved [dict replace $levels $pin [expr {1 - [dict get $levels $pin]}]]
            if {![logic [dict get $cell legal] [only $moved [dict get $cell inputs]]]} {
                continue
            }
            lappend found [dict create pin $pin path [dict get $state path] \
                               before $levels after [settle $cell $moved]]
        }
        return $found
    }

    proc sides {cell states arc} {
        set pin [dict get $arc pin]
        set level [expr {[dict get $arc edge] eq "rise"}]
        set found {}
        foreach move [moves $cell $states [dict get $arc related]] {
            set before [dict get $move before]
            if {[dict get $before $pin] == 1 - $level && [dict get $move after $pin] == $level
                && [logic [dict get $arc when] $before]} {
                lappend found $move
            }
        }
        if {![llength $found]} {
            error "[dict get $cell name]: no reachable state makes the arc [arc_name $arc]"
        }
        return $found
    }

    proc leakage_states {cell states} {
        set found {}
        set claimed {}
        foreach when [dict get $cell leakage] {
            set matches {}
            dict for {key state} $states {
                if {[logic $when [dict get $state levels]]} {
                    lappend matches $key
                }
            }
            if {[llength $matches] != 1} {
                error "[dict get $cell name]: the leakage state '$when' matches [llength $matches] reachable states, not one"
            }
            set key [lindex $matches 0]
            if {[dict exists $claimed $key]} {
                error "[dict get $cell name]: the leakage states '[dict get $claimed $key]' and '$when' are one state"
            }
            dict set claimed $key $when
            lappend found [dict create when $when path [dict get $states $key path] \
                               before [dict get $states $key levels]]
        }
        dict for {key state} $states {
            if {![dict exists $claimed $key]} {
                error "[dict get $cell name]: the reachable state $key has no leakage entry"
            }
        }
        return $found
    }

    # ------------------------------------------------------------------
    # setup, hold and pulse width
    # ------------------------------------------------------------------
    proc constraint_name {constraint} {
        set edge [expr {[string match *_rising [dict get $constraint type]] ? "rise" : "fall"}]
        return "[dict get $constraint pin] [dict get $constraint edge] [dict get $constraint type] against [dict get $constraint related] $edge"
    }

    proc pulse_name {pulse} {
        return "[dict get $pulse pin] [dict get $pulse level] pulse"
    }

    proc flip {levels pin} {
        dict replace $levels $pin [expr {1 - [dict get $levels $pin]}]
    }

    # Each reachable state from which the constrained pin's edge and the
    # related pin's edge end in different outputs in either order. A
    # setup passes with the outputs of the data edge first, a hold with
    # those of the related edge first.
    proc constraint_sides {cell states constraint} {
        set pin [dict get $constraint pin]
        set related [dict get $constraint related]
        set related_start [expr {[string match *_falling [dict get $constraint type]] ? 1 : 0}]
        set pin_start [expr {[dict get $constraint edge] eq "rise" ? 0 : 1}]
        set outputs [dict get $cell outputs]
        set inputs [dict get $cell inputs]
        set found {}
        dict for {key state} $states {
            set before [dict get $state levels]
            if {[dict get $before $pin] != $pin_start || [dict get $before $related] != $related_start} {
                continue
            }
            set both [flip [flip $before $pin] $related]
            if {![logic [dict get $cell legal] [only $both $inputs]]
                || ![logic [dict get $cell legal] [only [flip $before $pin] $inputs]]
                || ![logic [dict get $cell legal] [only [flip $before $related] $inputs]]} {
                continue
            }
            set data_first [settle $cell [dict merge [settle $cell [flip $before $pin]] [only $both $inputs]]]
            set related_first [settle $cell [dict merge [settle $cell [flip $before $related]] [only $both $inputs]]]
            if {[only $data_first $outputs] eq [only $related_first $outputs]} {
                continue
            }
            if {[string match setup_* [dict get $constraint type]]} {
                set pass $data_first
                set fail $related_first
            } else {
                set pass $related_first
                set fail $data_first
            }
            lappend found [dict create path [dict get $state path] before $before \
                               pass [only $pass $outputs] fail [only $fail $outputs]]
        }
        if {![llength $found]} {
            error "[dict get $cell name]: no reachable state makes the constraint [constraint_name $constraint]"
        }
        return $found
    }

    # Each reachable state in which a pulse of the pin changes the
    # outputs. The pulse passes when the outputs end as the function
    # gives, and fails when they are left as they were.
    proc pulse_sides {cell states pulse} {
        set pin [dict get $pulse pin]
        set start [expr {[dict get $pulse level] eq "high" ? 0 : 1}]
        set outputs [dict get $cell outputs]
        set found {}
        dict for {key state} $states {
            set before [dict get $state levels]
            if {[dict get $before $pin] != $start
                || ![logic [dict get $cell legal] [only [flip $before $pin] [dict get $cell inputs]]]} {
                continue
            }
            set after [settle $cell [flip [settle $cell [flip $before $pin]] $pin]]
            if {[only $after $outputs] eq [only $before $outputs]} {
                continue
            }
            lappend found [dict create path [dict get $state path] before $before \
                               pass [only $after $outputs] fail [only $before $outputs]]
        }
        if {![llength $found]} {
            error "[dict get $cell name]: no reachable state makes the [pulse_name $pulse] change an output"
        }
        return $found
    }

    # ------------------------------------------------------------------
    # grid
    # ------------------------------------------------------------------
    proc check_axis {name values unit} {
        if {![llength $values]} {
            error "the grid has no $name"
        }
        set previous ""
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "the grid's $name hold '$value', which is no positive number of $unit"
            }
            if {$previous ne "" && $value <= $previous} {
                error "the grid's $name do not rise: $values"
            }
            set previous $value
        }
    }

    # Index of the lower point of the grid interval that holds value, or
    # an error past either end.
    proc bracket {name values value unit} {
        set first [lindex $values 0]
        set last [lindex $values end]
        set slack [expr {1e-9 * $last}]
        if {![string is double -strict $value] || $value < $first - $slack || $value > $last + $slack} {
            error "$name $value $unit is outside the grid, $first to $last $unit"
        }
        set low 0
        while {$low < [llength $values] - 2 && $value > [lindex $values $low+1]} {
            incr low
        }
        return $low
    }

    proc check_reference {slews loads} {
        foreach {name axis values unit} [list slew slews $slews ns load loads $loads pF] {
            set value [dict get $::grid::reference $name]
            if {[catch {bracket $name $values $value $unit}]} {
                error "the reference point's $name $value $unit lies outside the grid's $axis, [lindex $values 0] to [lindex $values end] $unit"
            }
        }
    }

    # A table value at slew (ns) and load (pF), linear in each axis
    # between grid points.
    proc lookup {table slews loads slew load} {
        set i [bracket slew $slews $slew ns]
        set j [bracket load $loads $load pF]
        if {[llength $slews] == 1} {
            set u 0.0
            set i1 $i
        } else {
            set i1 [expr {$i + 1}]
            set u [expr {($slew - [lindex $slews $i]) / double([lindex $slews $i1] - [lindex $slews $i])}]
        }
        if {[llength $loads] == 1} {
            set v 0.0
            set j1 $j
        } else {
            set j1 [expr {$j + 1}]
            set v [expr {($load - [lindex $loads $j]) / double([lindex $loads $j1] - [lindex $loads $j])}]
        }
        set a [lindex $table $i $j]
        set b [lindex $table $i $j1]
        set c [lindex $table $i1 $j]
        set d [lindex $table $i1 $j1]
        return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
    }

    # ------------------------------------------------------------------
    # deck
    # ------------------------------------------------------------------
    proc number {value} {
        return [format %.9g $value]
    }

    proc ramp {slew} {
        set shares $::grid::thresholds
        return [expr {$slew * [dict get $shares derate]
                      / ([dict get $shares slew_upper] - [dict get $shares slew_lower])}]
    }

    # Settling time (s) after an edge into load (F).
    proc settle_time {load} {
        set timing $::grid::timing
        return [expr {1e-9 * [dict get $timing settle_ns] + 1e3 * [dict get $timing settle_ns_pf] * $load}]
    }

    # PWL points of each input along a path: the first vector from the
    # operating point, then one quick edge every step.
    proc path_points {cell path step vdd} {
        set quick [ramp [expr {1e-9 * [dict get $::grid::timing quick]}]]
        set points {}
        foreach pin [dict get $cell inputs] {
            set level [dict get [lindex $path 0] $pin]
            set list [list 0 [expr {$level * $vdd}]]
            for {set m 1} {$m < [llength $path]} {incr m} {
                set next [dict get [lindex $path $m] $pin]
                if {$next != $level} {
                    set start [expr {$m * $step}]
                    lappend list [number $start] [expr {$level * $vdd}] \
                        [number [expr {$start + $quick}]] [expr {$next * $vdd}]
                    set level $next
                }
            }
            dict set points $pin $list
        }
        return $points
    }

    proc node {pin} {
        return [string tolower $pin]
    }

    proc bias {cell} {
        expr {[dict exists $cell bias] ? [dict get $cell bias] : {}}
    }

    # A body pin takes the node of the supply that it is tied to.
    proc port_node {cell port} {
        dict for {pin supply} [bias $cell] {
            if {[string equal -nocase $pin $port]} {
                return [node $supply]
            }
        }
        return [node $port]
    }

    proc alter_sources {cell points} {
        set lines {}
        dict for {pin list} $points {
            if {[llength $list] == 2} {
                lappend list 1 [lindex $list 1]
            }
            lappend lines "alter @v[node $pin]\[pwl\] = \[ [join $list] \]"
        }
        return $lines
    }

    proc measure_lines {kind cell move vdd from last} {
        set half [number [expr {[dict get $::grid::thresholds input] * $vdd}]]
        set out_half [number [expr {[dict get $::grid::thresholds output] * $vdd}]]
        set lower [number [expr {[dict get $::grid::thresholds slew_lower] * $vdd}]]
        set upper [number [expr {[dict get $::grid::thresholds slew_upper] * $vdd}]]
        set lines {}
        if {$kind eq "arc"} {
            set pin [dict get $move pin]
            set in [expr {[dict get $move after $pin] ? "rise" : "fall"}]
            set output [node [dict get $move output]]
            set out [expr {[dict get $move after [dict get $move output]] ? "rise" : "fall"}]
            set first [expr {$out eq "rise" ? $lower : $upper}]
            set second [expr {$out eq "rise" ? $upper : $lower}]
            lappend lines \
                "meas tran delay trig v([node $pin]) val=$half td=$from $in=1 targ v($output) val=$out_half td=$from $out=1" \
                "meas tran transition trig v($output) val=$first td=$from $out=1 targ v($output) val=$second td=$from $out=1"
        } elseif {$kind eq "pin"} {
            set pin [dict get $move pin]
            lappend lines \
                "meas tran input_charge integ i(v[node $pin]) from=$from to=$last" \
                "meas tran input_standing find i(v[node $pin]) at=$last"
        }
        if {$kind ne "leak"} {
            lappend lines \
                "meas tran charge integ i(v[node [dict get $cell power]]) from=$from to=$last"
        }
        lappend lines "meas tran standing find i(v[node [dict get $cell power]]) at=$last"
        foreach output [dict get $cell outputs] {
            lappend lines "meas tran final_[node $output] find v([node $output]) at=$last"
        }
        return $lines
    }

    # The deck and its plan: one entry for each tag that the run must
    # print, with the measures that must follow it.
    proc deck {cell corner slews loads netlist ports} {
        set setup [dict get $::grid::corners $corner]
        set vdd [dict get $setup vdd]
        set states [explore $cell]
        set power [dict get $cell power]
        set outputs [dict get $cell outputs]
        set step [settle_time [expr {1e-12 * [lindex $loads end]}]]
        set reference $::grid::reference
        set reference_load [expr {1e-12 * [dict get $reference load]}]
        check_reference $slews $loads

        set models [file join $::env(PDK_ROOT) $char::models]
        set text {}
        lappend text \
            "[dict get $cell name] at $corner, characterisation deck generated by char/char.tcl" \
            "* ======================================================================" \
            "* [dict get $cell name].sp    generated by char/char.tcl, do not edit" \
            "* ======================================================================" \
            "" \
            ".lib $models [dict get $setup process]" \
            ".temp [dict get $setup temp]" \
            ".include $netlist" \
            "" \
            "xdut [join [lmap port $ports {port_node $cell $port}]] [dict get $cell name]" \
            "v[node $power] [node $power] 0 $vdd" \
            "v[node [dict get $cell ground]] [node [dict get $cell ground]] 0 0"
        foreach pin [dict get $cell inputs] {
            lappend text "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
        }
        foreach output $outputs {
            lappend text "cload_[node $output] [node $output] 0 [number $reference_load]"
        }
        lappend text \
            "" \
            ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" \
            "" \
            ".control" \
            "set noaskquit" \
            "set num_threads=1" \
            "compose slews values [join [lmap value $slews {number [expr {1e-9 * $value}]}]]" \
            "compose loads values [join [lmap value $loads {number [expr {1e-12 * $value}]}]]"

        set plan {}
        set slew_indices {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend slew_indices $i
        }
        set load_indices {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend load_indices $j
        }
        set scale [dict get $::grid::thresholds derate]
        set span [expr {[dict get $::grid::thresholds slew_upper] - [dict get $::grid::thresholds slew_lower]}]

        # arcs, each side state over the whole grid
        set a 0
        foreach arc [dict get $cell arcs] {
            set s 0
            foreach move [sides $cell $states $arc] {
                set output [dict get $arc pin]
                dict set move output $output
                set path [dict get $move path]
                set points [path_points $cell $path $step $vdd]
                set related [dict get $arc related]
                set start [dict get $move before $related]
                set ton [number [expr {[llength $path] * $step}]]
                set from [number [expr {$ton - 1e-11}]]
                lappend text "" "* [arc_name $arc], from [show $cell [dict get $move before]]"
                lappend text {*}[alter_sources $cell $points]
                lappend text "let ton = $ton" "let tfrom = $from"
                lappend text "foreach i [join $slew_indices]"
                lappend text "  let toff = ton + slews\[\$i\] * [number $scale] / [number $span]"
                set prefix [join [dict get $points $related]]
                lappend text "  alter @v[node $related]\[pwl\] = \[ $prefix $ton [expr {$start * $vdd}] \$&toff [expr {(1 - $start) * $vdd}] \]"
                lappend text "  foreach j [join $load_indices]"
                lappend text \
                    "    let load = loads\[\$j\]" \
                    "    alter cload_[node $output] = \$&load" \
                    "    let tend = toff + [number [expr {1e-9 * [dict get $::grid::timing settle_ns]}]] + [number [expr {1e3 * [dict get $::grid::timing settle_ns_pf]}]] * load" \
                    "    let tmax = (tend - tfrom) / 20" \
                    "    let tstep = tmax / 10" \
                    "    let tlast = tend - tmax / 100" \
                    "    let tstart = tfrom - tmax" \
                    "    echo \"@arc $a $s \$i \$j\"" \
                    "    tran \$&tstep \$&tend \$&tstart \$&tmax"
                foreach line [measure_lines arc $cell $move $vdd {$&tfrom} {$&tlast}] {
                    lappend text "    $line"
                }
                lappend text "    destroy all" "  end" "end"
                lappend text "alter cload_[node $output] = [number $reference_load]"
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        dict set plan "arc $a $s $i $j" [dict create kind arc arc $a side $s i $i j $j \
                            move $move names [measure_names arc $cell]]
                    }
                }
                incr s
            }
            incr a
        }

        # setup and hold, each side state over both pins' slews
        set c 0
        foreach constraint [constraints $cell] {
            set s 0
            foreach side [constraint_sides $cell $states $constraint] {
                lappend text "" "* [constraint_name $constraint], from [show $cell [dict get $side before]]"
                lappend text {*}[constraint_lines $cell $constraint $side $c $s $slew_indices $step $vdd]
                set pushed [pushed [constraint_push $constraint $side]]
                foreach i $slew_indices {
                    foreach k $slew_indices {
                        for {set n 0} {$n < [search_steps] + 2} {incr n} {
                            dict set plan "constraint $c $s $i $k $n" [dict create kind constraint \
                                constraint $c side $s i $i k $k step $n move $side pushed $pushed \
                                names [search_names $cell $pushed $n]]
                        }
                    }
                }
                incr s
            }
            incr c
        }

        # pulse widths at the reference slew, each side state
        set p 0
        foreach pulse [pulses $cell] {
            set s 0
            foreach side [pulse_sides $cell $states $pulse] {
                lappend text "" "* [pulse_name $pulse], from [show $cell [dict get $side before]]"
                lappend text {*}[pulse_lines $cell $pulse $side $p $s $step $vdd]
                set pushed [pushed [pulse_push $pulse $side]]
                for {set n 0} {$n < [search_steps] + 2} {incr n} {
                    dict set plan "pulse $p $s $n" [dict create kind pulse \
                        pulse $p side $s step $n move $side pushed $pushed \
                        names [search_names $cell $pushed $n]]
                }
                incr s
            }
            incr p
        }

        # input pins at the reference point, every move of each
        set n 0
        set slew [expr {1e-9 * [dict get $reference slew]}]
        foreach pin [dict get $cell inputs] {
            foreach move [moves $cell $states $pin] {
                set path [dict get $move path]
                set points [path_points $cell $path $step $vdd]
                set ton [expr {[llength $path] * $step}]
                set toff [expr {$ton + [ramp $slew]}]
                set start [dict get $move before $pin]
                dict lappend points $pin [number $ton] [expr {$start * $vdd}] [number $toff] [expr {(1 - $start) * $vdd}]
                set from [expr {$ton - 1e-11}]
                set tend [expr {$toff + [settle_time $reference_load]}]
                set tmax [expr {($tend - $from) / 20}]
                set last [expr {$tend - $tmax / 100}]
                lappend text "" "* $pin [expr {$start ? "fall" : "rise"}] from [show $cell [dict get $move before]]"
                lappend text {*}[alter_sources $cell $points]
                lappend text "echo \"@pin $n\"" \
                    "tran [number [expr {$tmax / 10}]] [number $tend] [number [expr {$from - $tmax}]] [number $tmax]"
                lappend text {*}[measure_lines pin $cell $move $vdd [number $from] [number $last]]
                lappend text "destroy all"
                dict set plan "pin $n" [dict create kind pin move $move names [measure_names pin $cell] \
                    from $from last $last]
                incr n
            }
        }

        # leakage, each state held to the end of a long hold
        set n 0
        set hold [dict get $::grid::timing hold_s]
        foreach state [leakage_states $cell $states] {
            set points [path_points $cell [dict get $state path] $step $vdd]
            set last [expr {$hold * (1 - 1e-6)}]
            lappend text "" "* leakage, [show $cell [dict get $state before]]"
            lappend text {*}[alter_sources $cell $points]
            lappend text "echo \"@leak $n\"" "tran [number [expr {$hold / 100}]] [number $hold] 0 [number [expr {$hold / 10}]]"
            lappend text {*}[measure_lines leak $cell {} $vdd 0 [number $last]]
            lappend text "destroy all"
            dict set plan "leak $n" [dict create kind leak state $state names [measure_names leak $cell]]
            incr n
        }

        lappend text "" "echo \"@end\"" "quit" ".endc" ".end"
        return [list [join $text \n]\n $plan]
    }

    # ------------------------------------------------------------------
    # bisection decks
    # ------------------------------------------------------------------
    proc search_steps {} {
        set steps [dict get $::grid::search steps]
        if {![string is integer -strict $steps] || $steps < 1} {
            error "the search count '$steps' in char/grid.tcl is no whole number of steps"
        }
        return $steps
    }

    # Start of a search run: at the time 0 operating point where one
    # vector sets the state, else one settling step after the last.
    proc search_start {path step} {
        expr {[llength $path] == 1 ? 0.0 : [llength $path] * $step}
    }

    # ngspice test that every output ends at its passing level, and
    # that each output of a push-out search is past 50% at its late time.
    proc passing_test {cell levels vdd {pushed {}}} {
        set share [dict get $::grid::search pass]
        set half [number [expr {[dict get $::grid::thresholds output] * $vdd}]]
        set terms {}
        dict for {output level} $levels {
            if {$level} {
                lappend terms "(final_[node $output] > [number [expr {(1 - $share) * $vdd}]])"
            } else {
                lappend terms "(final_[node $output] < [number [expr {$share * $vdd}]])"
            }
        }
        foreach output $pushed {
            lappend terms "(late_[node $output] [expr {[dict get $levels $output] ? ">" : "<"}] $half)"
        }
        return [join $terms " & "]
    }

    # Outputs that a passing step moves, which a push-out search times.
    proc moved {side} {
        set found {}
        dict for {output level} [dict get $side pass] {
            if {$level != [dict get $side before $output]} {
                lappend found $output
            }
        }
        return $found
    }

    # Push-out of a search: the input pin and edge that start the
    # delay, the vector that holds that edge's 50% time, and the outputs
    # with their passing levels. The delay of the passing end sets each
    # output's late time for every step.
    proc push {pin edge time side} {
        dict create pin $pin edge $edge time $time levels [dict get $side pass] outputs [moved $side]
    }

    # A setup is timed from the constrained pin's edge, and a hold has
    # no push-out.
    proc constraint_push {constraint side} {
        if {![string match setup_* [dict get $constraint type]]} {
            return {}
        }
        set pin [dict get $constraint pin]
        push $pin [expr {[dict get $side before $pin] ? "fall" : "rise"}] tpin $side
    }

    proc pulse_push {pulse side} {
        set pin [dict get $pulse pin]
        push $pin [expr {[dict get $side before $pin] ? "fall" : "rise"}] tref $side
    }

    proc pushed {push} {
        expr {[dict size $push] ? [dict get $push outputs] : {}}
    }

    # One search run: the offset is set, the run is tagged and the
    # outputs' final levels measured. The passing end of a push-out
    # search also measures each output's delay, and every run reads the
    # output at the edge's time plus that delay and push_out of it. A
    # step of the bisection then moves one end of the bracket.
    proc search_run {cell tag edges bisect test push nominal vdd} {
        set lines {}
        foreach line $edges {
            lappend lines $line
        }
        lappend lines \
            "echo \"@$tag\"" \
            "echo \"offset = \$&offset\"" \
            "tran \$&tstep \$&tend \$&ton \$&tmax"
        foreach output [dict get $cell outputs] {
            lappend lines "meas tran final_[node $output] find v([node $output]) at=\$&tlast"
        }
        if {[dict size $push]} {
            set in_half [number [expr {[dict get $::grid::thresholds input] * $vdd}]]
            set out_half [number [expr {[dict get $::grid::thresholds output] * $vdd}]]
            set grown [number [expr {1 + [dict get $::grid::search push_out]}]]
            set pin [node [dict get $push pin]]
            foreach output [dict get $push outputs] {
                set name [node $output]
                if {$nominal} {
                    set out [expr {[dict get $push levels $output] ? "rise" : "fall"}]
                    lappend lines \
                        "meas tran delay_$name trig v($pin) val=$in_half [dict get $push edge]=last targ v($name) val=$out_half $out=last" \
                        "let push_$name = $grown * delay_$name"
                }
                lappend lines \
                    "let tlate = [dict get $push time] + push_$name" \
                    "meas tran late_$name find v($name) at=\$&tlate"
            }
        }
        if {$bisect} {
            lappend lines "if $test" "  let high = offset" "else" "  let low = offset" "end"
        }
        lappend lines "destroy all"
        return $lines
    }

    # Both ends, the passing one first so that a push-out search has its
    # delays, then the bisection, with the body indented under the given
    # loops. A delay that ngspice cannot measure leaves push at 0, so
    # that the passing end fails.
    proc search_lines {cell tag edges test indent push vdd} {
        set pad [string repeat "  " $indent]
        set lines {}
        foreach output [pushed $push] {
            lappend lines "let push_[node $output] = 0"
        }
        foreach {offset n} {high 1 low 0} {
            lappend lines "let offset = $offset"
            lappend lines {*}[search_run $cell "$tag $n" $edges 0 $test $push [expr {$n == 1}] $vdd]
        }
        lappend lines "let n = 2" "while n < [expr {[search_steps] + 2}]" "  let offset = (low + high) / 2"
        foreach line [search_run $cell "$tag \$&n" $edges 1 $test $push 0 $vdd] {
            lappend lines "  $line"
        }
        lappend lines "  let n = n + 1" "end"
        return [lmap line $lines {string cat $pad $line}]
    }

    # The constrained pin's edge lies offset before (setup) or after
    # (hold) the related pin's edge at tref, both at 50%, with each pin's
    # slew from the grid.
    proc constraint_lines {cell constraint side c s indices step vdd} {
        set pin [dict get $constraint pin]
        set related [dict get $constraint related]
        set path [dict get $side path]
        set points [path_points $cell $path $step $vdd]
        set scale [number [expr {[dict get $::grid::thresholds derate]
                                 / ([dict get $::grid::thresholds slew_upper] - [dict get $::grid::thresholds slew_lower])}]]
        set pin_start [dict get $side before $pin]
        set related_start [dict get $side before $related]
        set sign [expr {[string match setup_* [dict get $constraint type]] ? "-" : "+"}]
        set lines [alter_sources $cell $points]
        lappend lines \
            "let ton = [number [search_start $path $step]]" \
            "foreach i [join $indices]" \
            "  foreach k [join $indices]" \
            "    let rpin = slews\[\$i\] * $scale" \
            "    let rrel = slews\[\$k\] * $scale" \
            "    let half = (rpin + rrel) / 2 + [number [expr {1e-9 * [dict get $::grid::search margin_ns]}]]" \
            "    let tref = ton + 1e-10 + rpin / 2 + half" \
            "    let tend = tref + half + rpin / 2 + [number [settle_time [expr {1e-12 * [dict get $::grid::reference load]}]]]" \
            "    let tmax = (tend - ton) / 50" \
            "    let tstep = tmax / 10" \
            "    let tlast = tend - tmax / 100" \
            "    let low = -half" \
            "    let high = half"
        set edges [list \
            "let tpin = tref $sign offset" \
            "let tpin0 = tpin - rpin / 2" \
            "let tpin1 = tpin + rpin / 2" \
            "let trel0 = tref - rrel / 2" \
            "let trel1 = tref + rrel / 2" \
            "alter @v[node $pin]\[pwl\] = \[ [join [dict get $points $pin]] \$&tpin0 [expr {$pin_start * $vdd}] \$&tpin1 [expr {(1 - $pin_start) * $vdd}] \]" \
            "alter @v[node $related]\[pwl\] = \[ [join [dict get $points $related]] \$&trel0 [expr {$related_start * $vdd}] \$&trel1 [expr {(1 - $related_start) * $vdd}] \]"]
        set push [constraint_push $constraint $side]
        lappend lines {*}[search_lines $cell "constraint $c $s \$i \$k" $edges \
                              [passing_test $cell [dict get $side pass] $vdd [pushed $push]] 2 $push $vdd]
        lappend lines "  end" "end"
        return $lines
    }

    # A pulse of width offset between its 50% points, at the reference
    # slew. One narrower than its ramp is a triangle that turns back
    # before the far rail.
    proc pulse_lines {cell pulse side p s step vdd} {
        set pin [dict get $pulse pin]
        set path [dict get $side path]
        set points [path_points $cell $path $step $vdd]
        set ramp [ramp [expr {1e-9 * [dict get $::grid::reference slew]}]]
        set start [expr {[dict get $side before $pin] * $vdd}]
        set peak [expr {(1 - [dict get $side before $pin]) * $vdd}]
        set prefix [join [dict get $points $pin]]
        set lines [alter_sources $cell $points]
        lappend lines \
            "let ton = [number [search_start $path $step]]" \
            "let ramp = [number $ramp]" \
            "let tref = ton + 1e-10 + ramp / 2" \
            "let low = 0" \
            "let high = ramp + [number [expr {1e-9 * [dict get $::grid::search pulse_ns]}]]" \
            "let tend = tref + high + ramp / 2 + [number [settle_time [expr {1e-12 * [dict get $::grid::reference load]}]]]" \
            "let tmax = (tend - ton) / 50" \
            "let tstep = tmax / 10" \
            "let tlast = tend - tmax / 100"
        set edges [list \
            "let t0 = tref - ramp / 2" \
            "let t3 = tref + offset + ramp / 2" \
            "if offset < ramp" \
            "  let t1 = tref + offset / 2" \
            "  let v1 = $start + ([number [expr {$peak - $start}]]) * (0.5 + offset / (2 * ramp))" \
            "  alter @v[node $pin]\[pwl\] = \[ $prefix \$&t0 $start \$&t1 \$&v1 \$&t3 $start \]" \
            "else" \
            "  let t1 = tref + ramp / 2" \
            "  let t2 = tref + offset - ramp / 2" \
            "  alter @v[node $pin]\[pwl\] = \[ $prefix \$&t0 $start \$&t1 $peak \$&t2 $peak \$&t3 $start \]" \
            "end"]
        set push [pulse_push $pulse $side]
        lappend lines {*}[search_lines $cell "pulse $p $s" $edges \
                              [passing_test $cell [dict get $side pass] $vdd [pushed $push]] 0 $push $vdd]
        return $lines
    }

    # Step 1 is the passing end, which also gives each delay.
    proc search_names {cell pushed n} {
        set names [measure_names search $cell]
        foreach output $pushed {
            lappend names late_[node $output]
        }
        if {$n == 1} {
            foreach output $pushed {
                lappend names delay_[node $output]
            }
        }
        return $names
    }

    proc measure_names {kind cell} {
        set names [dict get {
            arc     {delay transition charge standing}
            pin     {input_charge input_standing charge standing}
            leak    {standing}
            search  {offset}
        } $kind]
        foreach output [dict get $cell outputs] {
            lappend names final_[node $output]
        }
        return $names
    }

    # ------------------------------------------------------------------
    # netlist
    # ------------------------------------------------------------------
    proc transistors {netlist} {
        set channel [open $netlist]
        set text [read $channel]
        close $channel
        return [regexp -all -line -nocase {^\s*[xm]\S*\s.*sky130_fd_pr__[np]fet} $text]
    }

    proc netlist {cell} {
        variable root
        set name [dict get $cell name]
        set path [file join $root build extracted $name.spice]
        if {![file isfile $path]} {
            file mkdir [file dirname $path]
            set here [pwd]
            cd $root
            set configuration [expr {[dict exists $cell configuration] ? [dict get $cell configuration] : "signoff/cells.toml"}]
            set failed [catch {exec signoff extract $configuration $name >& [file join $root build extracted $name.extract.log]} message]
            cd $here
            if {$failed || ![file isfile $path]} {
                error "$name: no extracted netlist $path, and signoff extract did not write it ($message)"
            }
        }
        return $path
    }

    proc ports {cell path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set text [regsub -all {\n\+} $text " "]
        set name [dict get $cell name]
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s+(\[^\\n\]*)$" $text -> words]} {
            error "$name: $path has no .subckt $name"
        }
        set ports [regexp -all -inline {\S+} $words]
        set wanted [concat [dict get $cell inputs] [dict get $cell outputs] [dict get $cell power] [dict get $cell ground] [dict keys [bias $cell]]]
        if {[lsort [lmap port $ports {string toupper $port}]] ne [lsort [lmap pin $wanted {string toupper $pin}]]} {
            error "$name: the ports of $path ([join $ports]) are not those of char/cells.tcl ([join $wanted])"
        }
        return $ports
    }

    # ------------------------------------------------------------------
    # ngspice
    # ------------------------------------------------------------------
    proc simulate {folder deck log} {
        variable ngspice
        if {[auto_execok $ngspice] eq ""} {
            error "ngspice ($ngspice) is not on PATH"
        }
        # ngspice runs BSIM4 on two OpenMP threads unless the deck sets
        # num_threads, whatever OMP_NUM_THREADS says.
        set ::env(OMP_NUM_THREADS) 1
        set here [pwd]
        cd $folder
        set failed [catch {exec $ngspice -b $deck >& $log} message options]
        cd $here
        if {$failed} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                error "ngspice exited with status [lindex $code 2] (log $log)"
            }
            error "ngspice did not run: $message"
        }
    }

    proc read_output {log} {
        if {![file isfile $log]} {
            error "no ngspice output ($log is missing)"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[string trim $text] eq ""} {
            error "the ngspice output $log is empty"
        }
        return $text
    }

    # {tag {values {name value ...} windows {name {from to}} failed {name ...} errors {line ...}}}
    # from ngspice's printed lines. Lines before the first tag are kept
    # under the tag "".
    proc parse {text} {
        set results [dict create "" {values {} windows {} failed {} errors {}}]
        set tag ""
        set ended 0
        foreach line [split $text \n] {
            if {[regexp {^@(end)\s*$} $line]} {
                set ended 1
                set tag ""
                continue
            }
            if {[regexp {^@(\w+(?: \d+)+)\s*$} $line -> tag]} {
                dict set results $tag {values {} windows {} failed {} errors {}}
                continue
            }
            if {[regexp {^\s*meas\s+tran\s+(\w+)\s.*failed} $line -> name]} {
                dict with results $tag {lappend failed $name}
                continue
            }
            if {[regexp -nocase {^\s*error:\s*measure\s} $line]} {
                continue
            }
            if {[regexp -nocase {error|aborted|too small|singular|not found|could not|ignored} $line]} {
                dict with results $tag {lappend errors [string trim $line]}
                continue
            }
            if {[regexp {^(\w+)\s+=\s+(\S+)(.*)$} $line -> name value rest]} {
                dict set results $tag values $name $value
                if {[regexp {from=\s*(\S+)\s+to=\s*(\S+)} $rest -> from to]} {
                    dict set results $tag windows $name [list $from $to]
                }
            }
        }
        return [list $ended $results]
    }

    proc real {text} {
        return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
    }

    # ------------------------------------------------------------------
    # results
    # ------------------------------------------------------------------
    proc describe {cell entry slews loads} {
        switch -- [dict get $entry kind] {
            arc {
                set move [dict get $entry move]
                set arc [lindex [dict get $cell arcs] [dict get $entry arc]]
                return "[arc_name $arc] at slew [lindex $slews [dict get $entry i]] ns, load [lindex $loads [dict get $entry j]] pF, from [show $cell [dict get $move before]]"
            }
            pin {
                set move [dict get $entry move]
                set pin [dict get $move pin]
                return "$pin [expr {[dict get $move after $pin] ? "rise" : "fall"}] from [show $cell [dict get $move before]]"
            }
            leak {
                set state [show $cell [dict get $entry state before]]
                return "the leakage state [expr {$state eq "" ? "of the cell" : $state}]"
            }
            constraint {
                set constraint [lindex [constraints $cell] [dict get $entry constraint]]
                return "[constraint_name $constraint] at slews [lindex $slews [dict get $entry i]] ns ([dict get $constraint pin]) and [lindex $slews [dict get $entry k]] ns ([dict get $constraint related]), from [show $cell [dict get $entry move before]], step [dict get $entry step]"
            }
            pulse {
                set pulse [lindex [pulses $cell] [dict get $entry pulse]]
                return "the [pulse_name $pulse] from [show $cell [dict get $entry move before]], step [dict get $entry step]"
            }
        }
    }

    # The measures of each planned tag, as numbers, or an error that
    # names the first tag and measure that went wrong.
    proc collect {cell corner plan parsed slews loads log} {
        lassign $parsed ended results
        set context "[dict get $cell name] $corner"
        foreach line [dict get $results "" errors] {
            error "$context: ngspice reported '$line' (log $log)"
        }
        set found {}
        dict for {tag entry} $plan {
            set where [describe $cell $entry $slews $loads]
            if {![dict exists $results $tag]} {
                if {!$ended} {
                    error "$context: the ngspice output ends before $where (log $log)"
                }
                error "$context: ngspice printed no result for $where (log $log)"
            }
            set result [dict get $results $tag]
            foreach line [dict get $result errors] {
                error "$context: ngspice reported '$line' during $where (log $log)"
            }
            set values {}
            foreach name [dict get $entry names] {
                if {$name in [dict get $result failed]} {
                    error "$context: .meas $name failed at $where (log $log)"
                }
                if {![dict exists $result values $name]} {
                    if {!$ended} {
                        error "$context: the ngspice output ends before .meas $name at $where (log $log)"
                    }
                    error "$context: ngspice printed no .meas $name at $where (log $log)"
                }
                set value [dict get $result values $name]
                if {![real $value]} {
                    error "$context: .meas $name gave '$value', which is no number, at $where (log $log)"
                }
                dict set values $name $value
                if {[dict exists $result windows $name]} {
                    lassign [dict get $result windows $name] from to
                    if {![real $from] || ![real $to]} {
                        error "$context: .meas $name has a garbled window '$from $to' at $where (log $log)"
                    }
                    dict set values $name.window [expr {$to - $from}]
                }
            }
            dict set found $tag $values
        }
        if {!$ended} {
            error "$context: the ngspice output has no end mark (log $log)"
        }
        return $found
    }

    proc final_levels {cell corner where values after vdd} {
        foreach output [dict get $cell outputs] {
            set volts [dict get $values final_[node $output]]
            set level [dict get $after $output]
            if {($level && $volts < 0.9 * $vdd) || (!$level && $volts > 0.1 * $vdd)} {
                error "[dict get $cell name] $corner: $output ends at $volts V after $where, where the function gives $level"
            }
        }
    }

    # Energy drawn from the power supply (J), less its standing current
    # over the window.
    proc drawn {values vdd} {
        return [expr {-$vdd * ([dict get $values charge]
                               - [dict get $values standing] * [dict get $values charge.window])}]
    }

    # Per grid point, the side state with the longest delay, with the
    # transition and energy of that state.
    proc slowest {sides} {
        set chosen {}
        set best {}
        foreach side $sides {
            if {![llength $chosen]} {
                set chosen $side
                continue
            }
            set rows {}
            foreach row_chosen $chosen row_side $side {
                set merged {}
                foreach point_chosen $row_chosen point_side $row_side {
                    if {[dict get $point_side delay] > [dict get $point_chosen delay]} {
                        lappend merged $point_side
                    } else {
                        lappend merged $point_chosen
                    }
                }
                lappend rows $merged
            }
            set chosen $rows
        }
        return $chosen
    }

    proc table_of {points key scale} {
        return [lmap row $points {lmap point $row {format %.6g [expr {$scale * [dict get $point $key]}]}}]
    }

    proc results {cell corner plan measured slews loads} {
        set setup [dict get $::grid::corners $corner]
        set vdd [dict get $setup vdd]
        set name [dict get $cell name]

        # arcs
        set arcs {}
        set a 0
        foreach arc [dict get $cell arcs] {
            set sides {}
            dict for {tag entry} $plan {
                if {[dict get $entry kind] ne "arc" || [dict get $entry arc] != $a} {
                    continue
                }
                set values [dict get $measured $tag]
                set where [describe $cell $entry $slews $loads]
                set move [dict get $entry move]
                final_levels $cell $corner $where $values [dict get $move after] $vdd
                # A fast output can lead a slow input, so the delay may
                # have either sign.
                if {[dict get $values transition] <= 0} {
                    error "$name $corner: transition [dict get $values transition] s is not positive at $where"
                }
                # Each output that rises charges its load from the
                # supply, the arc's own at the grid point and another
                # output's at the reference load. A hand-over raises the
                # other grant in the same move.
                set energy [drawn $values $vdd]
                foreach output [dict get $cell outputs] {
                    if {[dict get $move before $output] || ![dict get $move after $output]} {
                        continue
                    }
                    if {$output eq [dict get $arc pin]} {
                        set load [expr {1e-12 * [lindex $loads [dict get $entry j]]}]
                    } else {
                        set load [expr {1e-12 * [dict get $::grid::reference load]}]
                    }
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                dict set sides [dict get $entry side] [dict get $entry i] [dict get $entry j] \
                    [dict create delay [dict get $values delay] transition [dict get $values transition] energy $energy]
            }
            set grids {}
            dict for {side points} $sides {
                set rows {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend row [dict get $points $i $j]
                    }
                    lappend rows $row
                }
                lappend grids $rows
            }
            set chosen [slowest $grids]
            set entry [dict create \
                related     [dict get $arc related] \
                pin         [dict get $arc pin] \
                edge        [dict get $arc edge] \
                when        [dict get $arc when] \
                delay       [table_of $chosen delay 1e9] \
                transition  [table_of $chosen transition 1e9] \
                energy      [table_of $chosen energy 1e12]]
            if {[dict exists $arc type]} {
                dict set entry type [dict get $arc type]
            }
            lappend arcs $entry
            incr a
        }

        # input pins
        set capacitance {}
        set quiet {}
        dict for {tag entry} $plan {
            if {[dict get $entry kind] ne "pin"} {
                continue
            }
            set values [dict get $measured $tag]
            set move [dict get $entry move]
            set pin [dict get $move pin]
            set edge [expr {[dict get $move after $pin] ? "rise" : "fall"}]
            set where [describe $cell $entry $slews $loads]
            final_levels $cell $corner $where $values [dict get $move after] $vdd
            set charge [expr {[dict get $values input_charge]
                              - [dict get $values input_standing] * [dict get $values input_charge.window]}]
            set farads [expr {abs($charge) / $vdd}]
            if {$farads <= 0} {
                error "$name $corner: the input charge is zero at $where"
            }
            dict lappend capacitance $pin $edge $farads
            set switched 0
            foreach output [dict get $cell outputs] {
                if {[dict get $move before $output] != [dict get $move after $output]} {
                    set switched 1
                }
            }
            if {!$switched} {
                dict lappend quiet $pin $edge [drawn $values $vdd]
            }
        }
        set pins {}
        foreach pin [dict get $cell inputs] {
            set rise {}
            set fall {}
            foreach {edge farads} [dict get $capacitance $pin] {
                lappend $edge $farads
            }
            if {![llength $rise] || ![llength $fall]} {
                error "$name $corner: $pin has no rising or no falling move"
            }
            set rise [tcl::mathfunc::max {*}$rise]
            set fall [tcl::mathfunc::max {*}$fall]
            dict set pins $pin [dict create \
                direction         input \
                capacitance       [format %.6g [expr {1e12 * max($rise, $fall)}]] \
                rise_capacitance  [format %.6g [expr {1e12 * $rise}]] \
                fall_capacitance  [format %.6g [expr {1e12 * $fall}]]]
        }
        foreach output [dict get $cell outputs] {
            dict set pins $output [dict create direction output]
        }
        set input_energy {}
        foreach pin [dict get $cell inputs] {
            if {![dict exists $quiet $pin]} {
                continue
            }
            set edges {}
            foreach {edge joules} [dict get $quiet $pin] {
                dict lappend edges $edge $joules
            }
            foreach edge {rise fall} {
                if {[dict exists $edges $edge]} {
                    dict set input_energy $pin $edge \
                        [format %.6g [expr {1e12 * [tcl::mathfunc::max {*}[dict get $edges $edge]]}]]
                }
            }
        }

        # leakage
        set leakage {}
        dict for {tag entry} $plan {
            if {[dict get $entry kind] ne "leak"} {
                continue
            }
            set values [dict get $measured $tag]
            set state [dict get $entry state]
            set where [describe $cell $entry $slews $loads]
            final_levels $cell $corner $where $values [dict get $state before] $vdd
            # A cell with no transistor, such as a filler, reads as
            # noise of either sign around zero; under ngspice's default
            # abstol (1 pA) that is no current.
            set watts [expr {-$vdd * [dict get $values standing]}]
            if {[dict exists $cell transistors] && [dict get $cell transistors] == 0 && abs($watts) < 1e-12 * $vdd} {
                set watts 0.0
            }
            if {$watts < 0} {
                error "$name $corner: the supply takes current back ($watts W) in $where"
            }
            lappend leakage [dict create when [dict get $state when] value [format %.6g [expr {1e9 * $watts + 0.0}]]]
        }

        # setup and hold, the largest side state at each point
        set constraints {}
        set c 0
        foreach constraint [constraints $cell] {
            set sides {}
            dict for {tag entry} $plan {
                if {[dict get $entry kind] ne "constraint" || [dict get $entry constraint] != $c || [dict get $entry step] != 0} {
                    continue
                }
                set i [dict get $entry i]
                set k [dict get $entry k]
                set half [expr {([ramp [expr {1e-9 * [lindex $slews $i]}]] + [ramp [expr {1e-9 * [lindex $slews $k]}]]) / 2
                                + 1e-9 * [dict get $::grid::search margin_ns]}]
                set where "$name $corner: [describe $cell $entry $slews $slews]"
                set steps [search_outcomes $cell $plan $measured $tag $vdd $where]
                set value [bisection $where [expr {-$half}] $half $steps]
                dict set sides [dict get $entry side] $i $k $value
            }
            set table {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set k 0} {$k < [llength $slews]} {incr k} {
                    lappend row [greatest [lmap side [dict keys $sides] {dict get $sides $side $i $k}]]
                }
                lappend table $row
            }
            lappend constraints [dict create \
                pin      [dict get $constraint pin] \
                related  [dict get $constraint related] \
                type     [dict get $constraint type] \
                edge     [dict get $constraint edge] \
                table    [lmap row $table {lmap value $row {format %.6g [expr {1e9 * $value}]}}]]
            incr c
        }

        # pulse widths, the largest side state
        set widths {}
        set p 0
        foreach pulse [pulses $cell] {
            set found {}
            dict for {tag entry} $plan {
                if {[dict get $entry kind] ne "pulse" || [dict get $entry pulse] != $p || [dict get $entry step] != 0} {
                    continue
                }
                set high [expr {[ramp [expr {1e-9 * [dict get $::grid::reference slew]}]] + 1e-9 * [dict get $::grid::search pulse_ns]}]
                set where "$name $corner: [describe $cell $entry $slews $loads]"
                set steps [search_outcomes $cell $plan $measured $tag $vdd $where]
                lappend found [bisection $where 0.0 $high $steps]
            }
            lappend widths [dict create \
                pin    [dict get $pulse pin] \
                level  [dict get $pulse level] \
                value  [format %.6g [expr {1e9 * [greatest $found]}]]]
            incr p
        }

        set result [dict create \
            cell          $name \
            corner        $corner \
            process       [dict get $setup process] \
            vdd           [dict get $setup vdd] \
            temp          [dict get $setup temp] \
            slews         $slews \
            loads         $loads \
            pins          $pins \
            arcs          $arcs \
            input_energy  $input_energy \
            leakage       $leakage]
        if {[llength $constraints]} {
            dict set result constraints $constraints
        }
        if {[llength $widths]} {
            dict set result pulses $widths
        }
        return $result
    }

    proc greatest {values} {
        set found [lindex $values 0]
        foreach value $values {
            if {$value > $found} {
                set found $value
            }
        }
        return $found
    }

    # {offset passed} of each step of the search that starts at the
    # tag of step 0. A step passes where every output ends within the
    # pass share of the supply of its passing level, and where each
    # pushed output is past 50% at its late time.
    proc search_outcomes {cell plan measured tag vdd where} {
        set share [dict get $::grid::search pass]
        set half [expr {[dict get $::grid::thresholds output] * $vdd}]
        set stem [lrange $tag 0 end-1]
        set steps {}
        for {set n 0} {$n < [search_steps] + 2} {incr n} {
            set values [dict get $measured [concat $stem $n]]
            set entry [dict get $plan [concat $stem $n]]
            set passed 1
            dict for {output level} [dict get $entry move pass] {
                set volts [dict get $values final_[node $output]]
                if {($level && $volts <= (1 - $share) * $vdd) || (!$level && $volts >= $share * $vdd)} {
                    set passed 0
                }
            }
            foreach output [dict get $entry pushed] {
                set volts [dict get $values late_[node $output]]
                set level [dict get $entry move pass $output]
                if {($level && $volts <= $half) || (!$level && $volts >= $half)} {
                    set passed 0
                }
                if {$n == 1 && [dict get $values delay_[node $output]] <= 0} {
                    error "$where: $output's delay at the passing end, [format %.6g [expr {1e9 * [dict get $values delay_[node $output]]}]] ns, is not positive"
                }
            }
            lappend steps [list [dict get $values offset] $passed]
        }
        return $steps
    }

    # The passing end of a bisection, replayed from its steps: the low
    # end must fail, the high end pass, and every later step must have
    # tried the middle of the bracket that the earlier steps left.
    proc bisection {where low high steps} {
        if {[llength $steps] < 2} {
            error "$where: the search has [llength $steps] steps"
        }
        set tolerance [expr {0.1 * ($high - $low) / pow(2, [llength $steps] - 2)}]
        set n 0
        foreach step $steps {
            lassign $step offset passed
            set wanted [expr {$n == 0 ? $low : $n == 1 ? $high : ($low + $high) / 2}]
            if {abs($offset - $wanted) > $tolerance} {
                error "$where: ngspice tried [format %.6g [expr {1e9 * $offset}]] ns, where the bisection gives [format %.6g [expr {1e9 * $wanted}]] ns"
            }
            if {$n == 0 && $passed} {
                error "$where: the low end of the bracket, [format %.6g [expr {1e9 * $low}]] ns, already passes"
            }
            if {$n == 1 && !$passed} {
                error "$where: the high end of the bracket, [format %.6g [expr {1e9 * $high}]] ns, fails"
            }
            if {$n >= 2} {
                if {$passed} {
                    set high $wanted
                } else {
                    set low $wanted
                }
            }
            incr n
        }
        return $high
    }

    # ------------------------------------------------------------------
    # data file
    # ------------------------------------------------------------------
    proc write_data {path data} {
        set lines {}
        foreach key {cell corner process vdd temp slews loads pins arcs input_energy leakage} {
            lappend lines [list $key [dict get $data $key]]
        }
        foreach key {constraints pulses} {
            if {[dict exists $data $key]} {
                lappend lines [list $key [dict get $data $key]]
            }
        }
        file mkdir [file dirname $path]
        set temporary $path.[pid].tmp
        set channel [open $temporary w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $temporary $path
    }

    # ------------------------------------------------------------------
    # one cell at one corner
    # ------------------------------------------------------------------
    proc characterise {name corner args} {
        if {[catch {characterise_unchecked $name $corner {*}$args} message options]} {
            if {![string match "$name $corner:*" $message]} {
                regsub "^$name: " $message "" message
                set message "$name $corner: $message"
            }
            return -code error $message
        }
        return $message
    }

    proc characterise_unchecked {name corner args} {
        variable root
        set options [dict merge [list \
            -build   [file join $root build char] \
            -runner  char::simulate \
            -slews   $::grid::slews \
            -loads   $::grid::loads \
            -netlist {}] $args]
        set slews [list {*}[dict get $options -slews]]
        set loads [list {*}[dict get $options -loads]]

        # ngspice runs in the run folder, so every path it is given
        # must be absolute. A stale data file must not stand for a run
        # that fails.
        set build [file normalize [dict get $options -build]]
        set data [file join $build $corner $name.tcl]
        set folder [file join $build run $corner $name]
        file delete -force $data $folder

        if {![dict exists $::grid::corners $corner]} {
            error "unknown corner $corner (known: [join [dict keys $::grid::corners]])"
        }
        set cell [cell $name]
        check_axis slews $slews ns
        check_axis loads $loads pF
        check_reference $slews $loads
        file mkdir $folder

        set netlist [dict get $options -netlist]
        if {$netlist eq ""} {
            set netlist [netlist $cell]
        }
        set netlist [file normalize $netlist]
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        dict set cell transistors [transistors $netlist]
        if {![info exists ::env(PDK_ROOT)] || ![file isfile [file join $::env(PDK_ROOT) $char::models]]} {
            error "the kit's models are not under PDK_ROOT"
        }
        lassign [deck $cell $corner $slews $loads $netlist [ports $cell $netlist]] text plan
        set deck [file join $folder $name.sp]
        set channel [open $deck w]
        puts -nonewline $channel $text
        close $channel

        set log [file join $folder $name.log]
        {*}[dict get $options -runner] $folder $deck $log
        set text [read_output $log]
        set measured [collect $cell $corner $plan [parse $text] $slews $loads $log]
        set result [results $cell $corner $plan $measured $slews $loads]
        write_data $data $result
        return [list $data [dict size $plan]]
    }
}

# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------
# A cell without a layout yet can be run on a netlist of its own with
# -netlist, which the build never passes.
proc char::arguments {words} {
    set usage "usage: char/char.tcl CELL CORNER ?-build FOLDER? ?-netlist FILE?"
    if {[llength $words] < 2 || [llength $words] % 2} {
        error $usage
    }
    set options [lassign $words name corner]
    set seen {}
    foreach {key value} $options {
        if {$key ni {-build -netlist} || $key in $seen || $value eq ""} {
            error $usage
        }
        lappend seen $key
    }
    return [list $name $corner $options]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::arguments $argv} parsed]} {
        puts stderr $parsed
        exit 2
    }
    lassign $parsed name corner options
    set start [clock milliseconds]
    if {[catch {char::characterise $name $corner {*}$options} result]} {
        puts stderr "char.tcl: $result"
        exit 1
    }
    lassign $result path runs
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "%s %s: %d transients in %.1f s, %s" $name $corner $runs $seconds $path]
}
