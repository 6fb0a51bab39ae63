# ======================================================================
# study.tcl    keeper sizing study of c2_1
# ======================================================================

namespace eval study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Flip limit and the guard taken off each mark.
    variable limit 1.5
    variable guard 0.10

    # sky130A combined model sections; sf has the fast NMOS and slow PMOS
    variable processes    {tt ss ff sf fs}
    variable temperatures {-40 125}
    variable supplies     {1.60 1.95}

    # Devices of the schematic, in netlist order.
    variable devices {MPB MPA MNA MNB MPO MNO MPK MNK}
}

# ----------------------------------------------------------------------
# points
# ----------------------------------------------------------------------
proc study::point_name {process temperature vdd} {
    set temp [expr {$temperature < 0 ? "n[expr {-$temperature}]" : $temperature}]
    return [format %s_%sC_%sv%s $process [format %03s $temp] \
                [lindex [split $vdd .] 0] [lindex [split $vdd .] 1]]
}

proc study::points {} {
    variable processes
    variable temperatures
    variable supplies
    set result {}
    foreach process $processes {
        foreach temperature $temperatures {
            foreach vdd $supplies {
                lappend result [list [point_name $process $temperature $vdd] \
                                    $process $temperature $vdd]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# variants cut from the schematic netlist
# ----------------------------------------------------------------------
# Every device line of the schematic becomes a line with its size as a
# subckt parameter, so one deck steps several keepers through instance
# parameters. Each edit must match exactly one line, because a regsub
# that no longer matches passes silently.
proc study::read_netlist {path} {
    if {![file readable $path]} {
        error "no netlist $path, run make netlists"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc study::edit {text pattern replacement what} {
    set count [regsub -all -line $pattern $text $replacement result]
    if {$count != 1} {
        error "variant edit '$what' matched $count lines, not 1"
    }
    return $result
}

# Defaults of every size parameter, read from the schematic.
proc study::sizes {text} {
    variable devices
    set result {}
    foreach device $devices {
        if {![regexp -line "^X$device \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__\[np\]fet_01v8 L=(\\S+) W=(\\S+) nf=(\\S+) " \
                  $text -> length width fingers]} {
            error "no sized line for X$device in the schematic netlist"
        }
        set key [string tolower $device]
        dict set result w$key $width
        dict set result l$key $length
        dict set result nf$key $fingers
    }
    return $result
}

# kind is long (one keeper device each way) or series N M (N NMOS and
# M PMOS keeper devices in series, each of length lmnk and lmpk). A lifted
# variant has its keeper drains on their own sources, gates left on Y.
proc study::variant {text name kind lifted} {
    variable devices
    set sizes [sizes $text]
    set text [edit $text {^\.subckt c2_1 A B Y VPWR VGND$} \
                  ".subckt $name A B Y VPWR VGND [join [lmap {key value} $sizes {set _ $key=$value}]]" \
                  subckt]
    foreach device $devices {
        set key [string tolower $device]
        set text [edit $text \
                      "^(X$device \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__\[np\]fet_01v8) L=\\S+ W=\\S+ nf=\\S+ " \
                      "\\1 L={l$key} W={w$key} nf={nf$key} " \
                      "size of X$device"]
    }

    # series keepers
    if {[lindex $kind 0] eq "series"} {
        lassign $kind - count_n count_p
        set text [edit $text {^XMNK X Y VGND VGND (.*)$} [chain MNK X VGND $count_n {\1}] \
                      "NMOS keeper stack"]
        set text [edit $text {^XMPK X Y VPWR VPWR (.*)$} [chain MPK X VPWR $count_p {\1}] \
                      "PMOS keeper stack"]
    } elseif {$kind ne "long"} {
        error "unknown keeper kind '$kind'"
    }

    if {$lifted} {
        set text [edit $text {^XMNK1? X Y } "&" "lifted NMOS keeper"]
        set text [edit $text {^XMPK1? X Y } "&" "lifted PMOS keeper"]
        regsub -line {^(XMNK1?) X Y } $text {\1 VGND Y } text
        regsub -line {^(XMPK1?) X Y } $text {\1 VPWR Y } text
    }
    return $text
}

# Lines of a series keeper from drain to rail; the first device's drain
# is the state node, so the lifted edit finds it by its 1 suffix.
proc study::chain {prefix drain rail count rest} {
    if {$count < 1} {
        error "series keeper count $count"
    }
    if {$count == 1} {
        return "X$prefix $drain Y $rail $rail $rest"
    }
    set lines {}
    set from $drain
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {$index == $count ? $rail : "[string tolower $prefix]$index"}]
        lappend lines "X$prefix$index $from Y $to $rail $rest"
        set from $to
    }
    return [join $lines \n]
}

# Parts measured for one keeper: its own list when it has one, less
# those that the deck leaves out.
proc study::keeper_parts {keeper parts} {
    if {[llength $keeper] < 4} {
        return $parts
    }
    return [lmap part [lindex $keeper 3] {expr {$part in $parts ? $part : [continue]}}]
}

# Name of the device whose drain is on X, for its current.
proc study::keeper_device {kind polarity} {
    set count [expr {$kind eq "long" ? 1 : [lindex $kind [expr {$polarity eq "n" ? 1 : 2}]]}]
    return [expr {$count == 1 ? "xm${polarity}k" : "xm${polarity}k1"}]
}

proc study::subckt_name {kind lifted} {
    set name [expr {$kind eq "long" ? "c2_1_long" : "c2_1_series_[lindex $kind 1]_[lindex $kind 2]"}]
    return [expr {$lifted ? "${name}_lifted" : $name}]
}

# ----------------------------------------------------------------------
# deck of one point
# ----------------------------------------------------------------------
# keepers is a list of {name kind parameters}. Every figure is echoed
# as a line "name = value", and the deck ends with "done = 1".
proc study::deck {point keepers schematic {parts {ratio margin flip hold}}} {
    lassign $point name process temperature vdd
    set hold [expr {"hold" in $parts}]
    set half [expr {$vdd / 2.0}]
    set lines {}
    lappend lines "c2_1 keeper study at $name"
    lappend lines "* generated by benches/study/study.tcl from benches/c2_1_provisional.spice"
    lappend lines ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
    lappend lines ".temp $temperature"
    lappend lines ".param vdd = $vdd"
    lappend lines ".option method=gear"

    # subckts
    set kinds {}
    foreach keeper $keepers {
        set kind [lindex $keeper 1]
        if {$kind ni $kinds} {
            lappend kinds $kind
            foreach lifted {0 1} {
                lappend lines [variant $schematic [subckt_name $kind $lifted] $kind $lifted]
            }
        }
    }

    # stimulus
    # The switching input ramps 0 to VDD in 100 ps, 60 ps from 20% to
    # 80%. The side input settles 1 ns before it on both edges. A flip
    # that takes longer than its 3.5 ns window counts as no flip.
    lappend lines "vsup vpwr 0 $vdd"
    lappend lines "vside side 0 pwl(0 0 0.5n 0 0.6n $vdd 5n $vdd 5.1n 0)"
    lappend lines "vramp ramp 0 pwl(0 0 1.5n 0 1.6n $vdd 6n $vdd 6.1n 0)"
    lappend lines "vhigh high 0 $vdd"
    lappend lines "vnm nm 0 0"

    set control {}
    set ics {}
    set figures {}
    foreach keeper $keepers {
        lassign $keeper key kind parameters
        set own    [keeper_parts $keeper $parts]
        set fight  [subckt_name $kind 0]
        set lift   [subckt_name $kind 1]
        set params [join [lmap {p v} $parameters {set _ $p=$v}]]

        # flips, each input switching, against the keeper and lifted
        foreach input [expr {"flip" in $own ? {a b} : {}}] {
            foreach {role subckt} [list f $fight l $lift] {
                set instance x${role}${input}_$key
                set y y${role}${input}_$key
                set pins [expr {$input eq "a" ? "ramp side" : "side ramp"}]
                lappend lines "$instance $pins $y vpwr 0 $subckt $params"
                lappend lines "c$instance $y 0 5f"
                lappend ics "v($y)=0"
                foreach {edge direction} {rise rise fall fall} {
                    set figure d${edge}_${role}${input}_$key
                    lappend control "let $figure = -1"
                    lappend control "meas tran $figure trig v(ramp) val=$half $direction=1 targ v($y) val=$half $direction=1"
                    lappend figures $figure
                }
            }
        }

        # ratio fixtures
        # X is held at VDD/2 and Y by a source on the port, so the keeper
        # gate is set apart from X. Currents are read from the devices,
        # because the source on X carries only their difference.
        if {"ratio" in $own} {
            lappend lines "xrn_$key 0 0 yrn_$key vpwr 0 $fight $params"
            lappend lines "vyrn_$key yrn_$key 0 $vdd"
            lappend lines "vxrn_$key xrn_$key.x 0 $half"
            lappend lines "xrp_$key high high yrp_$key vpwr 0 $fight $params"
            lappend lines "vyrp_$key yrp_$key 0 0"
            lappend lines "vxrp_$key xrp_$key.x 0 $half"
        }

        # noise margin fixture: both stacks off, X driven through its own
        # zero-volt source from the swept node nm
        if {"margin" in $own} {
            lappend lines "xnm_$key high 0 ynm_$key vpwr 0 $fight $params"
            lappend lines "vznm_$key nm xnm_$key.x 0"
        }

        # hold fixtures: two input vectors, two states
        if {$hold && "hold" in $own} {
            foreach {vector pins} {ab "high 0" ba "0 high"} {
                foreach state {1 0} {
                    set instance xh${vector}${state}_$key
                    lappend lines "$instance $pins yh${vector}${state}_$key vpwr 0 $fight $params"
                    lappend ics "v($instance.x)=[expr {$state ? $vdd : 0}]"
                }
            }
        }
    }
    if {[llength $ics]} {
        lappend lines ".ic [join $ics]"
    }

    # control
    lappend lines .control
    lappend lines "set noaskquit"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach keeper $keepers {
        lassign $keeper key kind
        if {"ratio" ni [keeper_parts $keeper $parts]} {
            continue
        }
        set nk [keeper_device $kind n]
        set pk [keeper_device $kind p]
        lappend lines "let in_$key = abs(@m.xrn_$key.$nk.msky130_fd_pr__nfet_01v8\[id\])"
        lappend lines "let sp_$key = abs(@m.xrn_$key.xmpa.msky130_fd_pr__pfet_01v8\[id\])"
        lappend lines "let spb_$key = abs(@m.xrn_$key.xmpb.msky130_fd_pr__pfet_01v8\[id\])"
        lappend lines "let ip_$key = abs(@m.xrp_$key.$pk.msky130_fd_pr__pfet_01v8\[id\])"
        lappend lines "let sn_$key = abs(@m.xrp_$key.xmna.msky130_fd_pr__nfet_01v8\[id\])"
        lappend lines "let snb_$key = abs(@m.xrp_$key.xmnb.msky130_fd_pr__nfet_01v8\[id\])"
        foreach figure [list in_$key sp_$key spb_$key ip_$key sn_$key snb_$key] {
            lappend lines "let $figure = $figure * 1e6"
            lappend lines "echo \"$figure = \$&$figure\""
        }
    }

    # noise margin: trip point of the loop and the largest current held
    if {"margin" in $parts} {
        set step [format %.4f [expr {$vdd / 400.0}]]
        set low  [format %.4f [expr {0.02 * $vdd}]]
        set high [format %.4f [expr {0.98 * $vdd}]]
        lappend lines "dc vnm $low $high $step"
        foreach keeper $keepers {
            set key [lindex $keeper 0]
            if {"margin" ni [keeper_parts $keeper $parts]} {
                continue
            }
            lappend lines "let trip_$key = -1"
            lappend lines "meas dc trip_$key when i(vznm_$key)=0 cross=1"
            lappend lines "let held_$key = i(vznm_$key) * 1e6"
            lappend lines "let hlo_$key = -1"
            lappend lines "let hhi_$key = -1"
            lappend lines "if trip_$key > 0"
            lappend lines "meas dc hlo_$key max held_$key from=$low to=\$&trip_$key"
            lappend lines "let neg_$key = -1 * held_$key"
            lappend lines "meas dc hhi_$key max neg_$key from=\$&trip_$key to=$high"
            lappend lines "end"
            foreach figure [list trip_$key hlo_$key hhi_$key] {
                lappend lines "echo \"$figure = \$&$figure\""
            }
        }
    }

    # flips
    if {"flip" in $parts} {
        lappend lines "tran 10p 9.5n"
        foreach line $control {
            lappend lines $line
        }
        foreach figure $figures {
            lappend lines "if $figure < 0"
            lappend lines "echo \"$figure = noflip\""
            lappend lines "else"
            lappend lines "echo \"$figure = \$&$figure\""
            lappend lines "end"
        }
    }

    # hold over 1 s
    if {$hold} {
        lappend lines "tran 10m 1 0 10m"
        foreach keeper $keepers {
            set key [lindex $keeper 0]
            if {"hold" ni [keeper_parts $keeper $parts]} {
                continue
            }
            foreach vector {ab ba} {
                foreach state {1 0} {
                    set figure h${vector}${state}_$key
                    lappend lines "let $figure = -1"
                    lappend lines "meas tran $figure find v(xh${vector}${state}_$key.x) at=1"
                    lappend lines "echo \"$figure = \$&$figure\""
                }
            }
        }
    }
    lappend lines "echo \"vdd = $vdd\""
    lappend lines "echo \"done = 1\""
    lappend lines "quit 0"
    lappend lines .endc
    lappend lines .end
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------
# Each deck runs in its own folder, one ngspice thread each, JOBS at a
# time. ngspice exits 0 after most errors in batch mode, so its error
# lines and a missing last line fail the run as well. A measurement
# that finds no crossing is left to the parser, which allows it only
# for a flip against the keeper.
proc study::run_all {runs jobs} {
    variable pending $runs
    variable running 0
    variable failed {}
    variable finished 0
    set total [llength $runs]
    while {$finished < $total} {
        while {$running < $jobs && [llength $pending]} {
            set pending [lassign $pending folder]
            start $folder
        }
        vwait ::study::finished
    }
    if {[llength $failed]} {
        error "ngspice failed in [join $failed {, }]"
    }
}

# The shell stays until ngspice ends and then writes its status, so the
# pipe closes exactly when the run is over.
proc study::start {folder} {
    variable running
    set command "cd [list $folder] && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1; echo status \$?"
    set channel [open [list | sh -c $command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list study::finish $channel $folder]
    incr running
}

proc study::finish {channel folder} {
    variable running
    variable failed
    variable finished
    variable output
    append output($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    if {![regexp {status 0\n$} $output($folder)]} {
        set status 1
    }
    unset output($folder)
    incr running -1
    if {$status || [catch {check_log [read_file [file join $folder run.log]]} message]} {
        lappend failed "$folder ([expr {$status ? "exit status" : $message}])"
    } else {
        puts "ran $folder"
    }
    incr finished
}

proc study::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc study::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc study::check_log {text} {
    foreach line [split $text \n] {
        if {[regexp {^(error|Error)} $line] && ![string match "Error: measure*" $line]} {
            error "ngspice error: $line"
        }
        if {[regexp {could not find a valid modelname|aborted|checkvalid} $line]} {
            error "ngspice error: $line"
        }
    }
    if {![regexp -line {^done = 1$} $text]} {
        error "ngspice did not finish the deck"
    }
}

# ----------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------
# Every line "name = value" becomes an entry. A name given twice or a
# value that is neither a number nor noflip is garbled.
proc study::parse {text} {
    check_log $text
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "figure $name given twice"
        }
        if {$value ne "noflip" && ![string is double -strict $value]} {
            error "figure $name is garbled: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of a point's runs; the supply and the last line are in each.
proc study::merge {first second} {
    dict for {name value} $second {
        if {[dict exists $first $name] && ($name ni {vdd done} || [dict get $first $name] != $value)} {
            error "figure $name given by both runs"
        }
        dict set first $name $value
    }
    return $first
}

proc study::figure {figures name {allow_noflip 0}} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set value [dict get $figures $name]
    if {$value eq "noflip" && !$allow_noflip} {
        error "figure $name has no crossing"
    }
    return $value
}

# ----------------------------------------------------------------------
# figures of one keeper at one point
# ----------------------------------------------------------------------
# A flip against the keeper that never crosses counts as an infinite
# slowdown. The lifted cell must always flip.
proc study::keeper_figures {figures key parts} {
    set vdd [figure $figures vdd]
    set result {}
    foreach {name value} [list ratio_n [expr {double([figure $figures in_$key]) / [figure $figures sp_$key]}] \
                               ratio_p [expr {double([figure $figures ip_$key]) / [figure $figures sn_$key]}]] {
        dict set result $name $value
    }
    if {"flip" in $parts} {
        foreach edge {rise fall} {
            set worst 0.0
            foreach input {a b} {
                set fight  [figure $figures d${edge}_f${input}_$key 1]
                set lifted [figure $figures d${edge}_l${input}_$key]
                if {$lifted <= 0} {
                    error "lifted delay d${edge}_l${input}_$key is not positive"
                }
                set slowdown [expr {$fight eq "noflip" ? "Inf" : double($fight) / $lifted}]
                if {$slowdown ne "Inf" && $slowdown <= 0} {
                    error "flip delay d${edge}_f${input}_$key is not positive"
                }
                if {$slowdown eq "Inf" || ($worst ne "Inf" && $slowdown > $worst)} {
                    set worst $slowdown
                }
                dict set result delay_${edge}_$input $fight
            }
            dict set result slow_$edge $worst
        }
        dict set result slowdown [greater [dict get $result slow_rise] [dict get $result slow_fall]]
    }
    if {"margin" in $parts} {
        set trip [figure $figures trip_$key]
        if {$trip <= 0 || $trip >= $vdd} {
            error "no trip point for $key"
        }
        dict set result margin [expr {100.0 * min($trip, $vdd - $trip) / $vdd}]
        dict set result held [expr {min([figure $figures hlo_$key], [figure $figures hhi_$key])}]
    }
    if {"hold" in $parts} {
        set droop 0.0
        foreach vector {ab ba} {
            foreach state {1 0} {
                set held [figure $figures h${vector}${state}_$key]
                set distance [expr {100.0 * ($state ? $vdd - $held : $held) / $vdd}]
                set droop [expr {max($droop, $distance)}]
            }
        }
        dict set result droop $droop
    }
    return $result
}

proc study::greater {first second} {
    if {$first eq "Inf" || $second eq "Inf"} {
        return Inf
    }
    return [expr {max($first, $second)}]
}

# ----------------------------------------------------------------------
# binding corner and marks
# ----------------------------------------------------------------------
# The corner that binds a direction is the point with the largest
# ratio of that direction. values is a dict of point and value.
proc study::binding {values} {
    set best ""
    dict for {point value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $point
        }
    }
    if {$best eq ""} {
        error "no values to pick a binding corner from"
    }
    return $best
}

# Binding corners of the two directions, from the drawn keeper over the
# twenty points.
proc study::binding_corners {results} {
    set ratios_n {}
    set ratios_p {}
    foreach point [points] {
        set name [lindex $point 0]
        dict set ratios_n $name [dict get $results $name today ratio_n]
        dict set ratios_p $name [dict get $results $name today ratio_p]
    }
    return [list [binding $ratios_n] [binding $ratios_p]]
}

# steps is a list of {name ratio worst_slowdown}, with the ratio at the
# binding corner and the slowdown of that direction's edge, worst over
# every point. The mark is the largest ratio that meets the limit, less
# the guard; a step that passes no limit gives none.
proc study::mark {steps limit guard} {
    set best ""
    foreach step $steps {
        lassign $step name ratio slowdown
        if {$slowdown eq "Inf" || $slowdown > $limit} {
            continue
        }
        if {$best eq "" || $ratio > [lindex $best 1]} {
            set best $step
        }
    }
    if {$best eq ""} {
        return {}
    }
    return [list [lindex $best 0] [lindex $best 1] [expr {[lindex $best 1] * (1.0 - $guard)}]]
}

# Keeper length that gives the target ratio, interpolated in log-log
# between the two neighbouring lengths of a grid. grid is a list of
# {length ratio}, ratio falling with length.
proc study::length_for {grid target} {
    set grid [lsort -real -index 0 $grid]
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        lassign $low  l1 r1
        lassign $high l2 r2
        if {$r1 >= $target && $target >= $r2 && $r1 > $r2} {
            set t [expr {log($r1 / $target) / log($r1 / $r2)}]
            return [format %.2f [expr {$l1 * pow($l2 / $l1, $t)}]]
        }
    }
    error "ratio $target lies outside the calibration grid"
}

# ----------------------------------------------------------------------
# keepers of the study
# ----------------------------------------------------------------------
# Families step keeper strength in a fixed count of steps: long-channel
# keepers by length, series stacks of minimum-length devices by count,
# and the PMOS stack folded into three fingers against shorter keepers.
namespace eval study {
    variable strong {wmpa 2.52 wmpb 2.52 nfmpa 3 nfmpb 3}
    variable families {
        long {
            {1.30 0.15} {1.60 0.17} {2.00 0.20} {2.50 0.25}
            {3.20 0.30} {4.00 0.40} {5.00 0.50} {6.30 0.63}
        }
        series {
            {4 1} {6 1} {8 2} {10 2} {12 2} {16 3} {20 3} {24 4}
        }
        strong {
            {0.80 0.20} {1.00 0.20} {1.30 0.20} {1.60 0.20} {2.00 0.20} {2.50 0.20}
        }
        strongseries {
            {4 2} {6 2} {8 2} {10 2} {12 2}
        }
    }
}

proc study::family_keepers {} {
    variable families
    variable strong
    set result {}
    dict for {family steps} $families {
        set index 0
        foreach step $steps {
            lassign $step n p
            set name [dict get {long a series b strong c strongseries d} $family]$index
            switch $family {
                long   {set keeper [list $name long [list lmnk $n lmpk $p]]}
                series {set keeper [list $name [list series $n $p] {lmnk 0.15 lmpk 0.15}]}
                strong {set keeper [list $name long [concat $strong [list lmnk $n lmpk $p]]]}
                strongseries {
                    set keeper [list $name [list series $n $p] [concat $strong {lmnk 0.15 lmpk 0.15}]]
                }
            }
            lappend keeper {ratio flip}
            lappend result $keeper
            incr index
        }
    }
    return $result
}

proc study::calibration_keepers {} {
    set result {}
    set length 0.15
    for {set index 0} {$index < 44} {incr index} {
        set value [format %.3f $length]
        lappend result [list k$index long [list lmnk $value lmpk $value] {ratio}]
        set length [expr {$length * 1.12}]
    }
    return $result
}

# ----------------------------------------------------------------------
# stages
# ----------------------------------------------------------------------
proc study::build {} {
    variable root
    return [file join $root build study]
}

proc study::calibrate {schematic jobs} {
    set folder [file join [build] tt_025C_1v80_calibration]
    set keepers [calibration_keepers]
    write_file [file join $folder deck.sp] [deck {tt_025C_1v80 tt 25 1.80} $keepers $schematic {ratio}]
    run_all [list $folder] $jobs
    set figures [parse [read_file [file join $folder run.log]]]
    set grid_n {}
    set grid_p {}
    foreach keeper $keepers {
        lassign $keeper key - parameters
        set values [keeper_figures $figures $key {ratio}]
        lappend grid_n [list [dict get $parameters lmnk] [dict get $values ratio_n]]
        lappend grid_p [list [dict get $parameters lmpk] [dict get $values ratio_p]]
    }
    set rules {}
    foreach {rule target} {quarter 0.25 tenth 0.10} {
        dict set rules $rule [list lmnk [length_for $grid_n $target] lmpk [length_for $grid_p $target]]
    }
    return $rules
}

proc study::sweep_keepers {rules} {
    set result [list {today long {}}]
    dict for {rule parameters} $rules {
        lappend result [list $rule long $parameters]
    }
    return [concat $result [family_keepers]]
}

# Each point has a static deck (ratio, noise margin and the 1 s hold)
# and the flips in decks of a few keepers each, because one ngspice
# transient over every keeper takes far longer than the same flips in
# several smaller runs.
namespace eval study {
    variable chunk 6
}

proc study::flip_chunks {keepers} {
    variable chunk
    set result {}
    for {set first 0} {$first < [llength $keepers]} {incr first $chunk} {
        lappend result [lrange $keepers $first [expr {$first + $chunk - 1}]]
    }
    return $result
}

proc study::sweep {schematic keepers jobs {base ""}} {
    set base [expr {$base eq "" ? [build] : $base}]
    set folders {}
    foreach point [concat [list {tt_025C_1v80 tt 25 1.80}] [points]] {
        lassign [point_parts $point] flip static
        set folder [file join $base [lindex $point 0] static]
        write_file [file join $folder deck.sp] [deck $point $keepers $schematic $static]
        lappend folders $folder
        set index 0
        foreach part [flip_chunks $keepers] {
            set folder [file join $base [lindex $point 0] flip$index]
            write_file [file join $folder deck.sp] [deck $point $part $schematic $flip]
            lappend folders $folder
            incr index
        }
    }
    run_all $folders $jobs
}

proc study::point_parts {point} {
    set static [expr {[lindex $point 2] == 125 ? {ratio margin hold} : {ratio margin}}]
    return [list {flip} $static]
}

# Figures of every keeper at every point, as a dict point key figures.
proc study::collect {keepers {base ""}} {
    set base [expr {$base eq "" ? [build] : $base}]
    set result {}
    foreach point [concat [list {tt_025C_1v80 tt 25 1.80}] [points]] {
        set name [lindex $point 0]
        lassign [point_parts $point] flip static
        set parts [concat $flip $static]
        set figures [parse [read_file [file join $base $name static run.log]]]
        for {set index 0} {$index < [llength [flip_chunks $keepers]]} {incr index} {
            set figures [merge $figures [parse [read_file [file join $base $name flip$index run.log]]]]
        }
        foreach keeper $keepers {
            dict set result $name [lindex $keeper 0] \
                [keeper_figures $figures [lindex $keeper 0] [keeper_parts $keeper $parts]]
        }
    }
    return $result
}

# Runs at a time, from JOBS as the characteriser takes it: a whole
# number of 1 or more, or the core count when JOBS is unset.
proc study::jobs {} {
    if {![info exists ::env(JOBS)]} {
        return [exec nproc]
    }
    set count $::env(JOBS)
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "JOBS is '$count', where a whole number of runs at a time, 1 or more, is needed"
    }
    return $count
}

proc study::main {arguments} {
    variable root
    set jobs [jobs]
    set schematic [read_netlist [file join $root benches c2_1_provisional.spice]]
    file mkdir [build]

    # calibration and sweep
    if {$arguments ni {report constructions}} {
        set rules [calibrate $schematic $jobs]
        write_file [file join [build] rules.tcl] "$rules\n"
        set keepers [sweep_keepers $rules]
        sweep $schematic $keepers $jobs
        if {$arguments eq "sweep"} {
            return
        }
    }
    set rules [read_file [file join [build] rules.tcl]]
    set keepers [sweep_keepers $rules]
    set results [collect $keepers]

    # constructions at every point, and their timing at tt
    variable constructions
    set built_keepers [lmap construction $constructions {lrange $construction 0 2}]
    set base [file join [build] constructions]
    set folder [file join [build] timing]
    if {$arguments ne "report"} {
        sweep $schematic $built_keepers $jobs $base
        write_file [file join $folder deck.sp] [timing_deck [concat [list {today long {}}] $built_keepers] $schematic]
        run_all [list $folder] $jobs
    }
    set built [collect $built_keepers $base]
    set timing [parse [read_file [file join $folder run.log]]]

    set text [report $results $keepers $rules]
    append text [construction_report $results $built $timing]
    write_file [file join [build] report.txt] $text
    puts -nonewline $text
}


# ----------------------------------------------------------------------
# timing and energy of the constructions at tt
# ----------------------------------------------------------------------
# Inputs ramp 0 to VDD in 98.33 ps, 59 ps from 20% to 80%, with 9 fF on
# Y. B settles 1 ns before A on both edges for the arcs from A, and the
# reverse for the arcs from B. Each cell has its own supply, so the
# cycle energy of the A cell is its supply energy from before the rise
# to after the fall, the load's C V^2 counted once.
proc study::timing_deck {keepers schematic} {
    set vdd 1.80
    set half 0.9
    set lines {}
    lappend lines "c2_1 keeper constructions, timing and energy at tt_025C_1v80"
    lappend lines "* generated by benches/study/study.tcl from benches/c2_1_provisional.spice"
    lappend lines ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    lappend lines ".temp 25"
    lappend lines ".option method=gear"
    set kinds {}
    foreach keeper $keepers {
        set kind [lindex $keeper 1]
        if {$kind ni $kinds} {
            lappend kinds $kind
            lappend lines [variant $schematic [subckt_name $kind 0] $kind 0]
        }
    }
    lappend lines "vside side 0 pwl(0 0 1n 0 1.09833n $vdd 11n $vdd 11.09833n 0)"
    lappend lines "vramp ramp 0 pwl(0 0 2n 0 2.09833n $vdd 12n $vdd 12.09833n 0)"
    set ics {}
    set control {}
    foreach keeper $keepers {
        lassign $keeper key kind parameters
        set params [join [lmap {p v} $parameters {set _ $p=$v}]]
        foreach input {a b} {
            set pins [expr {$input eq "a" ? "ramp side" : "side ramp"}]
            set y yt${input}_$key
            lappend lines "vsup${input}_$key s${input}_$key 0 $vdd"
            lappend lines "xt${input}_$key $pins $y s${input}_$key 0 [subckt_name $kind 0] $params"
            lappend lines "ct${input}_$key $y 0 9f"
            lappend ics "v($y)=0"
            foreach edge {rise fall} {
                lappend control "meas tran t${edge}_${input}_$key trig v(ramp) val=$half $edge=1 targ v($y) val=$half $edge=1"
                lappend control "echo \"t${edge}_${input}_$key = \$&t${edge}_${input}_$key\""
            }
        }
        lappend control "let power_$key = -$vdd * i(vsupa_$key)"
        lappend control "meas tran energy_$key integ power_$key from=0.5n to=20n"
        lappend control "let energy_$key = energy_$key * 1e15"
        lappend control "echo \"energy_$key = \$&energy_$key\""
    }
    lappend lines ".ic [join $ics]"
    lappend lines .control
    lappend lines "set noaskquit"
    lappend lines "set num_threads=1"
    lappend lines "tran 0.5p 20n 0 2p"
    foreach line $control {
        lappend lines $line
    }
    lappend lines "echo \"done = 1\""
    lappend lines "quit 0"
    lappend lines .endc
    lappend lines .end
    return [join $lines \n]\n
}

proc study::timing_figures {figures key} {
    set result {}
    foreach edge {rise fall} {
        set worst 0.0
        foreach input {a b} {
            set delay [expr {[figure $figures t${edge}_${input}_$key] * 1e12}]
            if {$delay <= 0} {
                error "delay t${edge}_${input}_$key is not positive"
            }
            dict set result ${edge}_$input $delay
            set worst [expr {max($worst, $delay)}]
        }
        dict set result $edge $worst
    }
    set energy [figure $figures energy_$key]
    if {$energy <= 0} {
        error "cycle energy of $key is not positive"
    }
    dict set result energy $energy
    return $result
}

# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------
proc study::number {value {format %.3f}} {
    if {$value eq "Inf"} {
        return "no flip"
    }
    return [format $format $value]
}

proc study::table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set lines [list $rule]
    foreach row [concat [list $header] $rows] {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}]]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]\n
}

# Worst value of one figure over the twenty points, or over the 125 C
# points for the hold droop, and where.
proc study::worst {results key figure {hot_only 0}} {
    set values {}
    foreach point [points] {
        set name [lindex $point 0]
        if {$hot_only && [lindex $point 2] != 125} {
            continue
        }
        set value [dict get $results $name $key $figure]
        dict set values $name [expr {$value eq "Inf" ? 1e99 : $value}]
    }
    set where [binding $values]
    set value [dict get $results $where $key $figure]
    return [list $value $where]
}

proc study::report {results keepers rules} {
    variable limit
    variable guard
    variable families
    set text ""

    lassign [binding_corners $results] bind_n bind_p
    append text "binding_n $bind_n\nbinding_p $bind_p\n\n"

    # drawn keeper and the two rules at every point
    foreach key {today quarter tenth} {
        set rows {}
        foreach point [concat [list {tt_025C_1v80 tt 25 1.80}] [points]] {
            set name [lindex $point 0]
            set values [dict get $results $name $key]
            set droop [expr {[dict exists $values droop] ? [format %.2f [dict get $values droop]] : "-"}]
            lappend rows [list $name [number [dict get $values ratio_n]] [number [dict get $values ratio_p]] \
                              [number [dict get $values slow_rise]] [number [dict get $values slow_fall]] \
                              $droop [format %.1f [dict get $values margin]] [format %.1f [dict get $values held]]]
        }
        set sizes [expr {$key eq "today" ? "lmnk 2.0 lmpk 0.20" : [dict get $rules $key]}]
        append text "keeper $key ($sizes)\n"
        append text [table {point ratio_n ratio_p "slowdown, Y rise" "slowdown, Y fall" "droop %" "margin %" "held uA"} $rows]
        lassign [worst $results $key slowdown] value where
        append text "worst slowdown [number $value] at $where, [expr {$value ne "Inf" && $value <= $limit ? "meets" : "fails"}] the limit\n\n"
    }

    # families and marks
    foreach {family prefix} {long a series b strong c strongseries d} {
        set rows {}
        set steps_n {}
        set steps_p {}
        set index 0
        foreach step [dict get $families $family] {
            set key $prefix$index
            set rn [dict get $results $bind_n $key ratio_n]
            set rp [dict get $results $bind_p $key ratio_p]
            lassign [worst $results $key slow_fall] fall fall_at
            lassign [worst $results $key slow_rise] rise rise_at
            lappend steps_n [list $key $rn $fall]
            lappend steps_p [list $key $rp $rise]
            lappend rows [list $key $step [number $rn] "[number $fall] $fall_at" [number $rp] "[number $rise] $rise_at"]
            incr index
        }
        append text "family $family\n"
        append text [table [list step "n p" "ratio_n $bind_n" "worst Y fall" "ratio_p $bind_p" "worst Y rise"] $rows]
        foreach direction {n p} {
            set mark [mark [set steps_$direction] $limit $guard]
            if {$mark eq ""} {
                append text "mark_$direction $family none\n"
            } else {
                append text [format "mark_%s %s %s ratio %.3f mark %.3f\n" $direction $family {*}$mark]
            }
        }
        append text \n
    }
    return $text
}

# ----------------------------------------------------------------------
# sites
# ----------------------------------------------------------------------
# A row is a list of gate lengths and the strips between them: plain
# (series gates on uncontacted diffusion) or contact (a contacted
# strip). The pitches are those of c2_1's drawing, whose NMOS row they
# give exactly: 0.40 um from the cell edge to the first gate over the
# rail contact, 0.21 um between series gates, 0.42 um across a contact
# strip and 0.42 um from the last gate over the Y strip to the edge.
namespace eval study {
    variable pitch {edge 0.40 plain 0.21 contact 0.42 end 0.42}
}

proc study::row_length {row} {
    variable pitch
    set length [expr {[dict get $pitch edge] + [dict get $pitch end]}]
    foreach item $row {
        if {[string is double -strict $item]} {
            set length [expr {$length + $item}]
        } elseif {[dict exists $pitch $item] && $item in {plain contact}} {
            set length [expr {$length + [dict get $pitch $item]}]
        } else {
            error "unknown row item '$item'"
        }
    }
    return $length
}

proc study::sites {rows} {
    set length 0.0
    foreach row $rows {
        set length [expr {max($length, [row_length $row])}]
    }
    return [expr {int(ceil($length / 0.48 - 1e-9))}]
}

# ----------------------------------------------------------------------
# constructions
# ----------------------------------------------------------------------
# Each is a keeper of the sweep, with its rows for the site estimate.
# The folded stack places MPB and MPA as three fingers each, B and A
# gates in pairs on uncontacted diffusion between VPWR and X strips,
# and its last X strip is shared with the PMOS keeper's drain.
namespace eval study {
    variable folded_pmos  {0.15 plain 0.15 contact 0.15 plain 0.15 contact 0.15 plain 0.15 contact}
}

# Gates of a series keeper on uncontacted diffusion.
proc study::chain_row {count length} {
    set row [list $length]
    for {set index 1} {$index < $count} {incr index} {
        lappend row plain $length
    }
    return $row
}

proc study::define_constructions {} {
    variable strong
    variable folded_pmos
    variable constructions
    set stack_n {0.15 plain 0.15 contact}
    set stack_p {0.15 plain 0.15 contact}
    set constructions [list \
        [list ka long {lmnk 4.00 lmpk 0.40} "(a) long-channel keeper 0.42/4.00, 0.42/0.40" \
             [concat $stack_n {4.00 contact 0.15}] [concat $stack_p {0.40 contact 0.15}]] \
        [list kb {series 24 4} {lmnk 0.15 lmpk 0.15} "(b) series keeper, 24 and 4 of 0.42/0.15" \
             [concat $stack_n [chain_row 24 0.15] {contact 0.15}] [concat $stack_p [chain_row 4 0.15] {contact 0.15}]] \
        [list kc long [concat $strong {lmnk 2.00 lmpk 0.20}] "(c) PMOS stack 3 x 0.84, keeper 0.42/2.00, 0.42/0.20" \
             [concat $stack_n {2.00 contact 0.15}] [concat $folded_pmos {0.20 contact 0.15}]] \
        [list kd {series 8 2} [concat $strong {lmnk 0.15 lmpk 0.15}] "(c) PMOS stack 3 x 0.84, series keeper 8 and 2 of 0.42/0.15" \
             [concat $stack_n [chain_row 8 0.15] {contact 0.15}] [concat $folded_pmos [chain_row 2 0.15] {contact 0.15}]] \
        [list ke {series 6 2} [concat $strong {lmnk 0.15 lmpk 0.15}] "(c) PMOS stack 3 x 0.84, series keeper 6 and 2 of 0.42/0.15" \
             [concat $stack_n [chain_row 6 0.15] {contact 0.15}] [concat $folded_pmos [chain_row 2 0.15] {contact 0.15}]] \
        [list kf {series 7 2} [concat $strong {lmnk 0.15 lmpk 0.15}] "(c) PMOS stack 3 x 0.84, series keeper 7 and 2 of 0.42/0.15" \
             [concat $stack_n [chain_row 7 0.15] {contact 0.15}] [concat $folded_pmos [chain_row 2 0.15] {contact 0.15}]]]
}
study::define_constructions

# Delays and energy are of the schematic netlist. The estimate for the
# extracted cell scales them by the drawn cell's extracted (Liberty)
# over schematic figures, from the doc's Liberty and this deck's today.
namespace eval study {
    variable extracted {rise 165.22 fall 270.67 energy 103.48}
    variable maj3 {rise 170.1 fall 224.2}
}

proc study::construction_report {results built timing} {
    variable constructions
    variable extracted
    variable limit
    set today [timing_figures $timing today]
    set scale {}
    foreach figure {rise fall energy} {
        dict set scale $figure [expr {[dict get $extracted $figure] / [dict get $today $figure]}]
    }
    lassign [binding_corners $results] bind_n bind_p

    set drawn [sites {{0.15 plain 0.15 contact 2.00 contact 0.15} {0.15 plain 0.15 contact 0.20 contact 0.15}}]
    set rows [list [list today "drawn keeper 0.42/2.00, 0.42/0.20" $drawn \
        [format %.1f [dict get $today rise]] [format %.1f [dict get $today fall]] [format %.2f [dict get $today energy]] \
        "[format %.1f [dict get $extracted rise]] / [format %.1f [dict get $extracted fall]]" \
        "[number [lindex [worst $results today slowdown] 0]] [lindex [worst $results today slowdown] 1]"]]
    set details {}
    foreach construction $constructions {
        lassign $construction key kind parameters label rows_n rows_p
        set figures [timing_figures $timing $key]
        lassign [worst $built $key slowdown] slowdown where
        lassign [worst $built $key droop 1] droop
        set margins [lmap point [points] {dict get $built [lindex $point 0] $key margin}]
        set helds   [lmap point [points] {dict get $built [lindex $point 0] $key held}]
        lappend rows [list $key $label [sites [list $rows_n $rows_p]] \
            [format %.1f [dict get $figures rise]] [format %.1f [dict get $figures fall]] \
            [format %.2f [dict get $figures energy]] \
            "[format %.1f [expr {[dict get $figures rise] * [dict get $scale rise]}]] / [format %.1f [expr {[dict get $figures fall] * [dict get $scale fall]}]]" \
            "[number $slowdown] $where"]
        lappend details [list $key [format %.3f [dict get $built $bind_n $key ratio_n]] \
            [format %.3f [dict get $built $bind_p $key ratio_p]] [format %.2f $droop] \
            [format %.1f [tcl::mathfunc::min {*}$margins]] [format %.1f [tcl::mathfunc::min {*}$helds]]]
    }
    set text "constructions\n"
    append text [table {key construction sites "rise ps" "fall ps" "energy fJ" "extracted estimate ps" "worst slowdown"} $rows]
    append text [table [list key "ratio_n $bind_n" "ratio_p $bind_p" "worst droop %" "least margin %" "least held uA"] $details]
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
