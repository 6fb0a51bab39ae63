#!/usr/bin/env tclsh
# ======================================================================
# keeper.tcl    keeper ratio and flip slowdown of a C-element
# ======================================================================

namespace eval keeper {
    variable ngspice  ngspice
    variable rails    {n VGND p VPWR}
    variable start    1e-9
    variable ramp     100e-12
    variable settle   1e-9
    variable stop     5e-9
    variable step     1e-12
    variable load     5e-15
    variable end_mark keeper_bench_end
    variable noise    1e-9

    # ------------------------------------------------------------------
    # netlist
    # ------------------------------------------------------------------
    proc same {first second} {
        return [string equal -nocase $first $second]
    }

    # With rc extraction a net's other pieces are NET__*, and the keeper
    # can reach X through one of them.
    proc on_net {node net} {
        return [expr {[same $node $net] || [string match -nocase ${net}__* $node]}]
    }

    # The body of one .subckt, continuation lines joined, as
    # {ports {...} lines {...}}.
    proc read_subckt {path cell} {
        if {![file isfile $path]} {
            error "no netlist $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set text [regsub -all {\n[ \t]*\+} $text " "]

        set found  0
        set inside 0
        set ports  {}
        set lines  {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$inside} {
                    error "$path: .subckt [lindex $words 1] starts inside $cell, whose .ends is missing"
                }
                if {[same [lindex $words 1] $cell]} {
                    if {$found} {
                        error "$path: $cell is defined twice"
                    }
                    set found  1
                    set inside 1
                    set ports  [lrange $words 2 end]
                }
                continue
            }
            if {!$inside} {
                continue
            }
            if {$first eq ".ends"} {
                set inside 0
                continue
            }
            lappend lines $line
        }
        if {!$found} {
            error "$path has no .subckt $cell"
        }
        if {$inside} {
            error "$path ends inside $cell, which has no .ends"
        }
        if {![llength $ports]} {
            error "$path: $cell has no ports"
        }
        return [dict create ports $ports lines $lines]
    }

    # {name nodes model} of an element line, or {} for a comment or a
    # blank line. A flat cell holds only kit devices and parasitics.
    proc device {line} {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            return {}
        }
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            c - d - r {
                if {[llength $words] < 4} {
                    error "garbled line '$line'"
                }
                return [list $name [lrange $words 1 2] {}]
            }
            x {
                set plain [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                set model [lindex $plain end]
                set nodes [lrange $plain 0 end-1]
                if {![string match -nocase sky130_fd_pr__* $model]} {
                    error "'$line' is no kit device, and the cell must be flat"
                }
                if {[regexp -nocase {^sky130_fd_pr__[np]fet_} $model] && [llength $nodes] != 4} {
                    error "garbled transistor line '$line'"
                }
                return [list $name $nodes $model]
            }
            default {
                error "cannot read the line '$line'"
            }
        }
    }

    proc kind {model} {
        if {[regexp -nocase {^sky130_fd_pr__([np])fet_} $model -> kind]} {
            return [string tolower $kind]
        }
        return ""
    }

    # The index in the body of the nfet and of the pfet keeper device,
    # each gated by the output with a source or drain on the state node.
    # In a series keeper only the device at the state node matches.
    proc find_keeper {subckt cell state output} {
        set found {n {} p {}}
        set names {n {} p {}}
        set index 0
        foreach line [dict get $subckt lines] {
            set entry [device $line]
            if {[llength $entry]} {
                lassign $entry name nodes model
                set type [kind $model]
                if {$type ne ""} {
                    lassign $nodes drain gate source
                    if {[on_net $gate $output] && ([on_net $drain $state] || [on_net $source $state])} {
                        dict lappend found $type $index
                        dict lappend names $type $name
                    }
                }
            }
            incr index
        }
        foreach type {n p} {
            set count [llength [dict get $found $type]]
            if {$count == 0} {
                error "no ${type}fet keeper in $cell: no ${type}fet has its gate on $output and a source or drain on $state"
            }
            if {$count > 1} {
                error "$count ${type}fet keepers in $cell ([join [dict get $names $type] {, }]), where one is expected"
            }
        }
        return [dict create n [lindex [dict get $found n] 0] p [lindex [dict get $found p] 0]]
    }

    # The spelling of the state node in the netlist.
    proc state_name {subckt cell state} {
        foreach port [dict get $subckt ports] {
            if {[same $port $state]} {
                error "$state is a port of $cell, not its state node"
            }
        }
        foreach line [dict get $subckt lines] {
            set entry [device $line]
            foreach node [lindex $entry 1] {
                if {[same $node $state]} {
                    return $node
                }
            }
        }
        error "$cell has no net $state"
    }

    # ------------------------------------------------------------------
    # probe and lifted copies
    # ------------------------------------------------------------------
    # Both copies bring the state node out as their last port. In the
    # lifted copy the keeper devices' state-node terminals go to their
    # own rail, and their gates stay on the output.
    proc copies {subckt cell state output} {
        variable rails
        set node   [state_name $subckt $cell $state]
        set keeper [find_keeper $subckt $cell $state $output]
        set ports  [concat [dict get $subckt ports] [list $node]]
        foreach rail [dict values $rails] {
            if {[lsearch -nocase -exact [dict get $subckt ports] $rail] < 0} {
                error "$cell has no port $rail"
            }
        }

        set probe  [list ".subckt ${cell}_probe [join $ports]"]
        set lifted [list ".subckt ${cell}_lifted [join $ports]"]
        set index 0
        foreach line [dict get $subckt lines] {
            lappend probe $line
            set type [lindex [dict filter $keeper value $index] 0]
            if {$type eq ""} {
                lappend lifted $line
            } else {
                set words [regexp -all -inline {\S+} $line]
                foreach position {1 3} {
                    if {[on_net [lindex $words $position] $state]} {
                        lset words $position [dict get $rails $type]
                    }
                }
                lappend lifted [join $words]
            }
            incr index
        }
        lappend probe  ".ends ${cell}_probe"
        lappend lifted ".ends ${cell}_lifted"
        return [join [concat $probe {""} $lifted] \n]\n
    }

    # ------------------------------------------------------------------
    # deck
    # ------------------------------------------------------------------
    proc inputs {ports output ties} {
        variable rails
        set inputs {}
        foreach port $ports {
            if {[same $port $output] || [lsearch -nocase -exact [dict values $rails] $port] >= 0} {
                continue
            }
            if {[lsearch -nocase -exact [dict keys $ties] $port] >= 0} {
                continue
            }
            lappend inputs $port
        }
        if {![llength $inputs]} {
            error "no input left to switch among the ports [join $ports]"
        }
        return $inputs
    }

    # An instance line, with every port mapped through nets.
    proc instance {name ports nets cell} {
        set words [list $name]
        foreach port $ports {
            set key [lsearch -inline -nocase -exact [dict keys $nets] $port]
            if {$key eq ""} {
                error "no net for port $port of $cell"
            }
            lappend words [dict get $nets $key]
        }
        lappend words $cell
        return [join $words]
    }

    proc fixed {ties} {
        set nets [dict create VPWR vpwr VGND 0]
        dict for {pin level} $ties {
            dict set nets $pin [expr {$level ? "vpwr" : "0"}]
        }
        return $nets
    }

    # Flip cases as {name pin edge}: each input switching last, Y rising
    # and falling, and each tied pin of lasts released last onto its tie
    # level for the edge that lasts gives it.
    proc cases {inputs {lasts {}}} {
        set found {}
        foreach pin $inputs {
            foreach edge {rise fall} {
                lappend found [list ${edge}_[string tolower $pin] $pin $edge]
            }
        }
        dict for {pin edge} $lasts {
            lappend found [list ${edge}_[string tolower $pin] $pin $edge]
        }
        return $found
    }

    # A straight ramp over the whole swing, so 60 ps from 20% to 80%.
    proc ramp {from to at} {
        variable ramp
        set before [expr {$from ? "{vdd}" : 0}]
        set after  [expr {$to ? "{vdd}" : 0}]
        return [format "pwl(0 %s %g %s %g %s)" $before $at $before [expr {$at + $ramp}] $after]
    }

    proc deck {cell ports output state ties header netlist copies {lasts {}}} {
        variable settle
        variable start
        variable stop
        variable step
        variable load
        variable ramp
        variable end_mark

        set inputs [inputs $ports $output $ties]
        set fixed  [fixed $ties]
        set text   "keeper ratio and flip slowdown of $cell\n"
        append text ".include $header\n"
        append text ".include $netlist\n"
        append text ".include $copies\n\n"
        append text "vsup vpwr 0 {vdd}\n\n"

        # ratio operating points
        append text "* ratio_n: inputs low, Y high, X at VDD/2\n"
        append text "* ratio_p: inputs high, Y low, X at VDD/2\n"
        append text "vyhigh yhigh 0 {vdd}\n"
        foreach sense {n p} {
            set nets $fixed
            foreach pin $inputs {
                dict set nets $pin [expr {$sense eq "n" ? "0" : "vpwr"}]
            }
            dict set nets $output [expr {$sense eq "n" ? "yhigh" : "0"}]
            foreach copy {probe lifted} {
                dict set nets $state x_${sense}_$copy
                append text "vx_${sense}_$copy x_${sense}_$copy 0 {vdd/2}\n"
                append text [instance xratio_${sense}_$copy [concat $ports [list $state]] $nets ${cell}_$copy]\n
            }
        }

        # flips
        set switch [expr {$start + $ramp + $settle}]
        foreach case [cases $inputs $lasts] {
            lassign $case name pin edge
            set before [expr {$edge eq "fall"}]
            append text "\n* flip $name: Y [expr {$edge eq "rise" ? "rises" : "falls"}] as $pin switches last\n"
            set nets $fixed
            foreach input $inputs {
                set net in_${name}_[string tolower $input]
                dict set nets $input $net
                set at [expr {[same $input $pin] ? $switch : $start}]
                append text "v$net $net 0 [ramp $before [expr {!$before}] $at]\n"
            }
            if {[dict exists $lasts $pin]} {
                set level [dict get $ties $pin]
                set net in_${name}_[string tolower $pin]
                dict set nets $pin $net
                append text "v$net $net 0 [ramp [expr {!$level}] $level $switch]\n"
            }
            foreach copy {keeper lifted} {
                dict set nets $output y_${copy}_$name
                dict set nets $state  x_${copy}_$name
                set target [expr {$copy eq "keeper" ? $cell : "${cell}_lifted"}]
                set used   [expr {$copy eq "keeper" ? $ports : [concat $ports [list $state]]}]
                append text [instance xflip_${copy}_$name $used $nets $target]\n
                append text [format "cload_%s_%s y_%s_%s 0 %g\n" $copy $name $copy $name $load]
            }
        }

        # measures
        # ngspice runs BSIM4 on two OpenMP threads unless num_threads
        # is set, whatever OMP_NUM_THREADS says.
        append text "\n.control\nset noaskquit\nset num_threads=1\n"
        append text "op\n"
        append text "let vhalf = v(vpwr)/2\n"
        append text "set vhalf = \"\$&vhalf\"\n"
        foreach sense {n p} {
            foreach copy {probe lifted} {
                append text "let supply_${sense}_$copy = -i(vx_${sense}_$copy)\n"
                append text "echo \"result supply_${sense}_$copy = \$&supply_${sense}_$copy\"\n"
            }
        }
        append text [format "tran %g %g\n" $step $stop]
        foreach case [cases $inputs $lasts] {
            lassign $case name pin edge
            set in in_${name}_[string tolower $pin]
            set moves $edge
            if {[dict exists $lasts $pin]} {
                set moves [expr {[dict get $ties $pin] ? "rise" : "fall"}]
            }
            foreach copy {keeper lifted} {
                append text "meas tran delay_${copy}_$name trig v($in) val=\$vhalf $moves=1 targ v(y_${copy}_$name) val=\$vhalf $edge=1\n"
                append text "echo \"result delay_${copy}_$name = \$&delay_${copy}_$name\"\n"
            }
        }
        append text "echo $end_mark\nquit 0\n.endc\n.end\n"
        return $text
    }

    # ------------------------------------------------------------------
    # ngspice output
    # ------------------------------------------------------------------
    proc real {text} {
        return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
    }

    # The result lines as a dict, after the log has been searched for
    # anything that voids the run.
    proc results {text names} {
        variable end_mark
        set problems {^\s*error|error:|failed|not available|could not|line, ignored|too small|singular|aborted}
        set values {}
        set ended  0
        foreach line [split $text \n] {
            if {[regexp -nocase $problems $line]} {
                error "ngspice reported '[string trim $line]'"
            }
            if {[string trim $line] eq $end_mark} {
                set ended 1
                continue
            }
            if {[regexp {^result\s+(\S+)\s+=\s*(.*?)\s*$} $line -> name value]} {
                if {![real $value]} {
                    error "ngspice gave '$value' for $name, which is no number"
                }
                dict set values $name $value
            }
        }
        foreach name $names {
            if {![dict exists $values $name]} {
                error "ngspice printed no $name"
            }
        }
        if {!$ended} {
            error "the ngspice output ends before its end mark"
        }
        return $values
    }

    # Each ratio is the keeper's current over the stack's, with X held
    # at VDD/2. The source on X carries only their difference, so the
    # keeper's current is the change in that source's current when the
    # keeper drains are lifted, and the stack's current is the lifted
    # cell's source current.
    proc figures {values inputs {lasts {}}} {
        set supply_n_probe  [dict get $values supply_n_probe]
        set supply_n_lifted [dict get $values supply_n_lifted]
        set supply_p_probe  [dict get $values supply_p_probe]
        set supply_p_lifted [dict get $values supply_p_lifted]

        set nmos_keeper [expr {$supply_n_probe - $supply_n_lifted}]
        set pmos_stack  [expr {-$supply_n_lifted}]
        set pmos_keeper [expr {$supply_p_lifted - $supply_p_probe}]
        set nmos_stack  $supply_p_lifted
        # A keeper that is cut or off gives a difference of zero within
        # the simulator's noise, which is reported as it is for the
        # keeper current rows to judge. A current against its sense
        # beyond that noise is a broken fixture.
        variable noise
        foreach {current words} {
            nmos_keeper {the NMOS keeper does not pull X down}
            pmos_keeper {the PMOS keeper does not pull X up}
        } {
            if {[set $current] < -$noise} {
                error "$words at VDD/2 ([format %.5g [set $current]] A)"
            }
            set $current [expr {max([set $current], 0.0)}]
        }
        foreach {current words} {
            pmos_stack  {the PMOS stack does not pull X up}
            nmos_stack  {the NMOS stack does not pull X down}
        } {
            if {[set $current] <= 0} {
                error "$words at VDD/2 ([format %.5g [set $current]] A)"
            }
        }

        set found [list \
            nmos_keeper_ua [expr {1e6 * $nmos_keeper}] \
            pmos_stack_ua  [expr {1e6 * $pmos_stack}] \
            ratio_n        [expr {$nmos_keeper / $pmos_stack}] \
            pmos_keeper_ua [expr {1e6 * $pmos_keeper}] \
            nmos_stack_ua  [expr {1e6 * $nmos_stack}] \
            ratio_p        [expr {$pmos_keeper / $nmos_stack}]]

        set worst ""
        foreach case [cases $inputs $lasts] {
            set name [lindex $case 0]
            set keeper [dict get $values delay_keeper_$name]
            set lifted [dict get $values delay_lifted_$name]
            if {$keeper <= 0 || $lifted <= 0} {
                error "flip $name has a delay that is not positive ($keeper s against the keeper, $lifted s lifted)"
            }
            set slowdown [expr {$keeper / $lifted}]
            lappend found \
                flip_${name}_keeper_ps [expr {1e12 * $keeper}] \
                flip_${name}_lifted_ps [expr {1e12 * $lifted}] \
                flip_${name}_slowdown  $slowdown
            if {$worst eq "" || $slowdown > $worst} {
                set worst $slowdown
            }
        }
        lappend found flip_slowdown $worst
        return $found
    }

    proc result_names {inputs {lasts {}}} {
        set names {supply_n_probe supply_n_lifted supply_p_probe supply_p_lifted}
        foreach case [cases $inputs $lasts] {
            lappend names delay_keeper_[lindex $case 0] delay_lifted_[lindex $case 0]
        }
        return $names
    }

    # ------------------------------------------------------------------
    # run
    # ------------------------------------------------------------------
    proc simulate {folder deck log} {
        variable ngspice
        if {[auto_execok $ngspice] eq ""} {
            error "ngspice ($ngspice) is not on PATH"
        }
        set ::env(OMP_NUM_THREADS) 1
        set failed [catch {exec sh -c {cd "$1" && exec "$2" -b "$3"} sh $folder $ngspice $deck >& $log} message options]
        if {$failed} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                error "ngspice exited with status [lindex $code 2] (log $log)"
            }
            error "ngspice did not run: $message"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc environment {name} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        return $::env($name)
    }

    proc write {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    proc arguments {words} {
        set usage "usage: keeper.tcl CELL STATE ?-output PIN? ?-tie PIN=0|1 ...? ?-last PIN=rise|fall ...?"
        if {[llength $words] < 2} {
            error $usage
        }
        set options [dict create cell [lindex $words 0] state [lindex $words 1] output Y ties {} lasts {}]
        foreach {option value} [lrange $words 2 end] {
            switch -- $option {
                -output {
                    dict set options output $value
                }
                -tie {
                    if {![regexp {^(\w+)=([01])$} $value -> pin level]} {
                        error "-tie takes PIN=0 or PIN=1, not '$value'"
                    }
                    dict set options ties $pin $level
                }
                -last {
                    if {![regexp {^(\w+)=(rise|fall)$} $value -> pin edge]} {
                        error "-last takes PIN=rise or PIN=fall, not '$value'"
                    }
                    dict set options lasts $pin $edge
                }
                default {
                    error $usage
                }
            }
        }
        foreach pin [dict keys [dict get $options lasts]] {
            if {![dict exists $options ties $pin]} {
                error "-last $pin needs -tie $pin, the level that $pin is released onto"
            }
        }
        return $options
    }

    proc main {words} {
        if {[catch {
            set options [arguments $words]
            dict with options {}
            set header  [file normalize [environment SIGNOFF_HEADER]]
            set netlist [file normalize [environment SIGNOFF_NETLIST]]
            set folder  [file normalize [environment SIGNOFF_DIR]]
            foreach path [list $header $netlist] {
                if {![file isfile $path]} {
                    error "no file $path"
                }
            }

            set subckt [read_subckt $netlist $cell]
            set ports  [dict get $subckt ports]
            foreach pin [concat [list $output] [dict keys $ties]] {
                if {[lsearch -nocase -exact $ports $pin] < 0} {
                    error "$pin is no port of $cell ([join $ports])"
                }
            }
            set copies [file join $folder ${cell}_copies.spice]
            write $copies [copies $subckt $cell $state $output]

            set node   [state_name $subckt $cell $state]
            set inputs [inputs $ports $output $ties]
            set deck   [file join $folder keeper_$cell.sp]
            write $deck [deck $cell $ports $output $node $ties $header $netlist $copies $lasts]

            set log    [file join $folder keeper_$cell.log]
            set values [results [simulate $folder $deck $log] [result_names $inputs $lasts]]
            set found  [figures $values $inputs $lasts]
        } message]} {
            puts stderr "keeper.tcl: $message"
            return 1
        }
        foreach {name value} $found {
            puts "$name = [format %.6g $value]"
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [keeper::main $argv]
}
