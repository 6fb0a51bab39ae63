#!/usr/bin/env tclsh
# ======================================================================
# write.tcl    shared write of a latch against its lifted keeper
# ======================================================================

source [file join [file dirname [file normalize [info script]]] keeper.tcl]

namespace eval write {
    variable driver   inv_1
    variable fanout   8
    variable start    1e-9
    variable stop     5e-9
    variable step     1e-12
    variable load     5e-15

    # reopen: G falls, D moves, G rises
    variable close    1e-9
    variable move     2e-9
    variable reopen   3e-9

    # keeper inverter: output net and gate net
    variable keep     keep
    variable gate     store_n

    # latch and driver pins
    variable pins     {D G Q}
    variable inputs   {A Y}

    # ------------------------------------------------------------------
    # netlist
    # ------------------------------------------------------------------
    # The lifted copy is keeper.tcl's, with keep as the state node and
    # store_n as the keeper's gate. Its keeper drains go to their own
    # rails, and keep is brought out as the last port, where the
    # sustainer's drains alone remain on it.
    proc lifted {subckt cell} {
        variable keep
        variable gate
        return [keeper::copies $subckt $cell $keep $gate]
    }

    proc check_ports {subckt cell wanted} {
        set ports [dict get $subckt ports]
        foreach pin [concat $wanted {VPWR VGND}] {
            if {[lsearch -nocase -exact $ports $pin] < 0} {
                error "$cell has no port $pin ([join $ports])"
            }
        }
        return $ports
    }

    # ------------------------------------------------------------------
    # deck
    # ------------------------------------------------------------------
    # Q rises with D, so the driver's input falls for a rise.
    proc edges {} {
        return {rise fall}
    }

    # G for the reopen is an ideal ramp, 60 ps from 20% to 80% like the
    # D write's driver input. Its driver belongs to the block, and an
    # ideal edge gives both copies the same G, so the slowdown is the
    # keeper's alone.
    proc enable {} {
        variable close
        variable reopen
        set ramp $keeper::ramp
        return [format "pwl(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd})" \
            $close [expr {$close + $ramp}] $reopen [expr {$reopen + $ramp}]]
    }

    # One reopen driver into the latches of a copy, each with its load.
    # Lifted latches bring their own keep net out.
    proc reopen_bank {edge copy cell ports node driver driver_ports} {
        variable fanout
        variable load
        set data d_reopen_${copy}_$edge
        set nets [dict create A in_reopen_$edge Y $data VPWR vpwr VGND 0]
        set text [keeper::instance xdrive_reopen_${copy}_$edge $driver_ports $nets $driver]\n
        for {set index 1} {$index <= $fanout} {incr index} {
            set output q_reopen_${copy}_${edge}_$index
            set name   xlatch_reopen_${copy}_${edge}_$index
            set nets [dict create D $data G reopen Q $output VPWR vpwr VGND 0]
            if {$copy eq "written"} {
                append text [keeper::instance $name $ports $nets $cell]\n
            } else {
                dict set nets $node keep_reopen_${edge}_$index
                append text [keeper::instance $name [concat $ports [list $node]] $nets ${cell}_lifted]\n
            }
            append text [format "cload_reopen_%s_%s_%d %s 0 %g\n" $copy $edge $index $output $load]
        }
        return $text
    }

    proc deck {cell ports driver driver_ports node header netlist copies} {
        variable fanout
        variable start
        variable stop
        variable step
        variable load
        variable move

        set text "shared write of $cell by one $driver driving $fanout latches\n"
        append text ".include $header\n"
        append text ".include $netlist\n"
        append text ".include $copies\n\n"
        append text "vsup  vpwr 0 {vdd}\n"
        append text "vgate gate 0 {vdd}\n"

        # D write
        foreach edge [edges] {
            set rising [expr {$edge eq "rise"}]
            append text "\n* Q [expr {$rising ? "rises" : "falls"}]: the latches hold Q [expr {$rising ? "low" : "high"}] until the write\n"
            append text "vin_$edge in_$edge 0 [keeper::ramp $rising [expr {!$rising}] $start]\n"
            foreach copy {written reference} {
                set data d_${copy}_$edge
                set nets [dict create A in_$edge Y $data VPWR vpwr VGND 0]
                append text [keeper::instance xdrive_${copy}_$edge $driver_ports $nets $driver]\n
                for {set index 1} {$index <= $fanout} {incr index} {
                    set output q_${copy}_${edge}_$index
                    set nets [dict create D $data G gate Q $output VPWR vpwr VGND 0]
                    if {$copy eq "written"} {
                        append text [keeper::instance xlatch_${copy}_${edge}_$index $ports $nets $cell]\n
                    } else {
                        dict set nets $node keep_${edge}_$index
                        append text [keeper::instance xlatch_${copy}_${edge}_$index \
                            [concat $ports [list $node]] $nets ${cell}_lifted]\n
                    }
                    append text [format "cload_%s_%s_%d %s 0 %g\n" $copy $edge $index $output $load]
                }
            }
        }

        # reopen
        # The old level is written through the latch itself rather than
        # by .ic. The operating point has G high and D at the old level,
        # G falls at 1 ns, and D moves to the new level at 2 ns, a
        # nanosecond before G rises.
        append text "\nvreopen reopen 0 [enable]\n"
        foreach edge [edges] {
            set rising [expr {$edge eq "rise"}]
            append text "\n* reopen, Q [expr {$rising ? "rises" : "falls"}]: the latches close on Q [expr {$rising ? "low" : "high"}] and reopen on D [expr {$rising ? "high" : "low"}]\n"
            append text "vin_reopen_$edge in_reopen_$edge 0 [keeper::ramp $rising [expr {!$rising}] $move]\n"
            foreach copy {written reference} {
                append text [reopen_bank $edge $copy $cell $ports $node $driver $driver_ports]
            }
        }

        # measures
        # ngspice runs BSIM4 on two OpenMP threads unless num_threads
        # is set, whatever OMP_NUM_THREADS says.
        append text "\n.control\nset noaskquit\nset num_threads=1\n"
        append text "op\n"
        append text "let vhalf = v(vpwr)/2\n"
        append text "set vhalf = \"\$&vhalf\"\n"
        append text [format "tran %g %g\n" $step $stop]
        foreach edge [edges] {
            set other [expr {$edge eq "rise" ? "fall" : "rise"}]
            foreach copy {written reference} {
                set data d_${copy}_$edge
                set name drive_${copy}_$edge
                append text "meas tran $name trig v(in_$edge) val=\$vhalf $other=1 targ v($data) val=\$vhalf $edge=1\n"
                append text "echo \"result $name = \$&$name\"\n"
                for {set index 1} {$index <= $fanout} {incr index} {
                    set name delay_${copy}_${edge}_$index
                    append text "meas tran $name trig v($data) val=\$vhalf $edge=1 targ v(q_${copy}_${edge}_$index) val=\$vhalf $edge=1\n"
                    append text "echo \"result $name = \$&$name\"\n"
                }
            }
        }

        # G is high from the start, so its first rise is the reopen.
        foreach edge [edges] {
            foreach copy {written reference} {
                for {set index 1} {$index <= $fanout} {incr index} {
                    set name reopen_${copy}_${edge}_$index
                    append text "meas tran $name trig v(reopen) val=\$vhalf rise=1 targ v(q_reopen_${copy}_${edge}_$index) val=\$vhalf $edge=1\n"
                    append text "echo \"result $name = \$&$name\"\n"
                }
            }
        }
        append text "echo $keeper::end_mark\nquit 0\n.endc\n.end\n"
        return $text
    }

    proc result_names {} {
        variable fanout
        set names {}
        foreach edge [edges] {
            foreach copy {written reference} {
                lappend names drive_${copy}_$edge
                for {set index 1} {$index <= $fanout} {incr index} {
                    lappend names delay_${copy}_${edge}_$index
                }
            }
        }
        foreach edge [edges] {
            foreach copy {written reference} {
                for {set index 1} {$index <= $fanout} {incr index} {
                    lappend names reopen_${copy}_${edge}_$index
                }
            }
        }
        return $names
    }

    # ------------------------------------------------------------------
    # figures
    # ------------------------------------------------------------------
    # Each latch's slowdown is its own delay over that of the same latch
    # in the lifted copy, D to Q for the D write and G to Q for the
    # reopen. An edge takes its slowest latch, and the figure the
    # slowest of the four parts.
    proc slowest {values kind edge label} {
        variable fanout
        set chosen ""
        for {set index 1} {$index <= $fanout} {incr index} {
            set written   [dict get $values ${kind}_written_${edge}_$index]
            set reference [dict get $values ${kind}_reference_${edge}_$index]
            if {$written <= 0 || $reference <= 0} {
                error "latch $index on $label has a delay that is not positive ($written s written, $reference s lifted)"
            }
            set slowdown [expr {$written / $reference}]
            if {$chosen eq "" || $slowdown > [lindex $chosen 0]} {
                set chosen [list $slowdown $index $written $reference]
            }
        }
        return $chosen
    }

    proc figures {values} {
        set found {}
        set parts {}
        foreach edge [edges] {
            lassign [slowest $values delay $edge "the $edge"] slowdown index written reference
            foreach copy {written reference} {
                set drive [dict get $values drive_${copy}_$edge]
                if {$drive <= 0} {
                    error "the driver's $edge delay is not positive ($drive s, $copy)"
                }
                dict set found ${edge}_drive_${copy}_ps [expr {1e12 * $drive}]
            }
            dict set found ${edge}_latch        $index
            dict set found ${edge}_written_ps   [expr {1e12 * $written}]
            dict set found ${edge}_reference_ps [expr {1e12 * $reference}]
            dict set found ${edge}_slowdown     $slowdown
            lappend parts $slowdown
        }
        foreach edge [edges] {
            lassign [slowest $values reopen $edge "the reopen $edge"] slowdown index written reference
            dict set found reopen_${edge}_latch        $index
            dict set found reopen_${edge}_written_ps   [expr {1e12 * $written}]
            dict set found reopen_${edge}_reference_ps [expr {1e12 * $reference}]
            dict set found reopen_${edge}_slowdown     $slowdown
            lappend parts $slowdown
        }
        dict set found flip_slowdown [tcl::mathfunc::max {*}$parts]
        return $found
    }

    # ------------------------------------------------------------------
    # run
    # ------------------------------------------------------------------
    proc arguments {words} {
        if {[llength $words] != 1} {
            error "usage: write.tcl CELL"
        }
        return [lindex $words 0]
    }

    proc main {words} {
        variable driver
        variable pins
        variable inputs
        variable keep
        if {[catch {
            set cell    [arguments $words]
            set header  [file normalize [keeper::environment SIGNOFF_HEADER]]
            set netlist [file normalize [keeper::environment SIGNOFF_NETLIST]]
            set folder  [file normalize [keeper::environment SIGNOFF_DIR]]
            foreach path [list $header $netlist] {
                if {![file isfile $path]} {
                    error "no file $path"
                }
            }

            set subckt  [keeper::read_subckt $netlist $cell]
            set ports   [check_ports $subckt $cell $pins]
            set drivers [check_ports [keeper::read_subckt $netlist $driver] $driver $inputs]
            set copies  [file join $folder ${cell}_lifted.spice]
            keeper::write $copies [lifted $subckt $cell]

            set node [keeper::state_name $subckt $cell $keep]
            set deck [file join $folder write_$cell.sp]
            keeper::write $deck [deck $cell $ports $driver $drivers $node $header $netlist $copies]

            set log    [file join $folder write_$cell.log]
            set values [keeper::results [keeper::simulate $folder $deck $log] [result_names]]
            set found  [figures $values]
        } message]} {
            puts stderr "write.tcl: $message"
            return 1
        }
        foreach {name value} $found {
            puts "$name = [format %.6g $value]"
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [write::main $argv]
}
