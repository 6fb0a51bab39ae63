# ======================================================================
# keeper.test    keeper bench netlist handling, figures and runs
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases keeper]
set keeper_script [file join $root benches keeper.tcl]
set bench_run [file join $root benches run.sh]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-keeper-[pid]-[clock clicks]]
file mkdir $scratch
set ::env(BENCH_RUNS) [file join $scratch runs]

source $keeper_script
source [file join $root tests benchrun.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc netlist {name} {
    return [keeper::read_subckt [file join $::cases $name.spice] c2_1]
}

proc keeper_names {name} {
    set subckt [netlist $name]
    set found  [keeper::find_keeper $subckt c2_1 X Y]
    set names  {}
    foreach type {n p} {
        lappend names [lindex [dict get $subckt lines] [dict get $found $type] 0]
    }
    return $names
}

# Lines of one subckt in the text of both copies.
proc copy_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$line eq ".ends $name"} {
            set inside 0
        }
    }
    return $lines
}

proc line_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc header {folder section} {
    file mkdir $folder
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel "* $section at 1.8 V, 25 C"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $channel ".temp 25"
    puts $channel ".param vdd=1.8"
    close $channel
    return $path
}

# keeper.tcl as signoff starts it at tt_025C_1v80, with the header, the
# netlist and the run folder given.
proc launch {header netlist folder args} {
    file mkdir $folder
    set command [list env -u SIGNOFF_SEED \
        SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        SIGNOFF_SEED= SIGNOFF_RES=typ SIGNOFF_CAP=typ SIGNOFF_HBT=typ \
        [info nameofexecutable] $::keeper_script {*}$args]
    return [open |[concat $command [list 2>@1]] r]
}

set log_lines {
result supply_n_probe = -6.43111E-05
result supply_n_lifted = -8.98531E-05
result supply_p_probe = 0.000140473
result supply_p_lifted = 0.000186964
result delay_keeper_rise_a = 1.4531E-10
result delay_lifted_rise_a = 1.29225E-10
result delay_keeper_fall_a = 2.47419E-10
result delay_lifted_fall_a = 1.83474E-10
result delay_keeper_rise_b = 1.41091E-10
result delay_lifted_rise_b = 1.22728E-10
result delay_keeper_fall_b = 2.48014E-10
result delay_lifted_fall_b = 1.79253E-10
keeper_bench_end
}
set names [keeper::result_names {A B}]

# ----------------------------------------------------------------------
# ngspice runs, started first and read at the end
# ----------------------------------------------------------------------
set tt_header   [header [file join $scratch tt] tt]
set nokit_header [header [file join $scratch nokit] nokit]
set schematic_run [start [file join $root benches c2_1_keeper_ratio.sp]]
set extracted_run [launch $tt_header [file join $root build extracted c2_1.spice] \
    [file join $scratch tt] c2_1 X]
set strong_run [launch $tt_header [file join $cases strong.spice] \
    [file join $scratch strong] c2_1 X]

# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------
test keeper-1.1 {the keeper is found by its connections} -body {
    keeper_names c2_1
} -result {X4 X5}

test keeper-1.2 {the lifted copy moves only the keeper terminals on X to their rails} -body {
    set text   [keeper::copies [netlist c2_1] c2_1 X Y]
    set lifted [copy_lines $text c2_1_lifted]
    list [lindex $lifted 0] [line_of $lifted X4] [line_of $lifted X5] \
        [expr {[lrange $lifted 1 end-1] eq [lreplace [dict get [netlist c2_1] lines] 4 5 \
            [line_of $lifted X4] [line_of $lifted X5]]}] [lindex $lifted end]
} -result [list {.subckt c2_1_lifted A B Y VPWR VGND x} \
    {X4 VGND Y VGND VGND sky130_fd_pr__nfet_01v8 ad=0.082 pd=0.84 as=0.173 ps=1.24 w=0.42 l=2} \
    {X5 VPWR Y VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.22547 pd=1.8 as=0.1113 ps=1.37 w=0.42 l=0.2} \
    1 {.ends c2_1_lifted}]

test keeper-1.3 {the probe copy is the cell with X brought out} -body {
    set text  [keeper::copies [netlist c2_1] c2_1 X Y]
    set probe [copy_lines $text c2_1_probe]
    list [lindex $probe 0] [expr {[lrange $probe 1 end-1] eq [dict get [netlist c2_1] lines]}] \
        [lindex $probe end]
} -result {{.subckt c2_1_probe A B Y VPWR VGND x} 1 {.ends c2_1_probe}}

test keeper-1.4 {a cell without an NMOS keeper fails} -body {
    keeper::copies [netlist missing] c2_1 X Y
} -returnCodes error -result "no nfet keeper in c2_1: no nfet has its gate on Y and a source or drain on X"

test keeper-1.5 {a cell with two PMOS keeper devices fails} -body {
    keeper::copies [netlist twice] c2_1 X Y
} -returnCodes error -result "2 pfet keepers in c2_1 (X5, X8), where one is expected"

test keeper-1.6 {a series keeper is lifted at the device that touches X} -body {
    set text   [keeper::copies [netlist series] c2_1 X Y]
    set lifted [copy_lines $text c2_1_lifted]
    list [keeper_names series] [line_of $lifted X4] [line_of $lifted X5] \
        [line_of $lifted X6] [line_of $lifted X7]
} -result [list {X5 X6} \
    {X4 VGND Y kn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} \
    {X5 kn Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} \
    {X6 VPWR Y kp VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15} \
    {X7 kp Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15}]

test keeper-1.7 {a keeper on pieces of X and Y from rc extraction is found} -body {
    set text   [keeper::copies [netlist pieces] c2_1 X Y]
    set lifted [copy_lines $text c2_1_lifted]
    list [keeper_names pieces] [lindex $lifted 0] [line_of $lifted X4] [line_of $lifted X5]
} -result [list {X4 X5} {.subckt c2_1_lifted A B Y VPWR VGND x} \
    {X4 VGND Y__1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=2} \
    {X5 VPWR Y__1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.2}]

test keeper-1.8 {a netlist cut short before .ends fails} -body {
    netlist truncated
} -returnCodes error -result "[file join $cases truncated.spice] ends inside c2_1, which has no .ends"

test keeper-1.9 {a transistor line that has lost a node fails} -body {
    keeper::copies [netlist garbled] c2_1 X Y
} -returnCodes error -result "garbled transistor line 'X4 VGND Y x sky130_fd_pr__nfet_01v8 w=0.42 l=2'"

test keeper-1.10 {a netlist without the cell fails} -body {
    keeper::read_subckt [file join $cases c2_1.spice] c2_2
} -returnCodes error -result "[file join $cases c2_1.spice] has no .subckt c2_2"

test keeper-1.11 {a missing netlist fails} -body {
    keeper::read_subckt [file join $cases absent.spice] c2_1
} -returnCodes error -result "no netlist [file join $cases absent.spice]"

test keeper-1.12 {a state node that the cell lacks fails} -body {
    keeper::copies [netlist c2_1] c2_1 Z Y
} -returnCodes error -result "c2_1 has no net Z"

test keeper-1.13 {a cell defined twice fails} -body {
    set channel [open [file join $cases c2_1.spice] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch twice.spice]
    set channel [open $path w]
    puts $channel $text$text
    close $channel
    keeper::read_subckt $path c2_1
} -returnCodes error -result "[file join $scratch twice.spice]: c2_1 is defined twice"

test keeper-1.14 {a subcircuit instance in the cell fails, because it must be flat} -body {
    keeper::device "X9 A B Y VPWR VGND inv_1"
} -returnCodes error -result "'X9 A B Y VPWR VGND inv_1' is no kit device, and the cell must be flat"

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
set c2_1_ports {A B Y VPWR VGND}
set c2_1_deck [keeper::deck c2_1 $c2_1_ports Y x {} header.spice cells.spice copies.spice]

test keeper-2.1 {flips: side input at 1 ns, switching input 1 ns after it settles, 100 ps ramps} -body {
    lmap line [split $c2_1_deck \n] {
        if {![string match vin_* $line]} continue
        set line
    }
} -result [list \
    {vin_rise_a_a in_rise_a_a 0 pwl(0 0 2.1e-09 0 2.2e-09 {vdd})} \
    {vin_rise_a_b in_rise_a_b 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})} \
    {vin_fall_a_a in_fall_a_a 0 pwl(0 {vdd} 2.1e-09 {vdd} 2.2e-09 0)} \
    {vin_fall_a_b in_fall_a_b 0 pwl(0 {vdd} 1e-09 {vdd} 1.1e-09 0)} \
    {vin_rise_b_a in_rise_b_a 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})} \
    {vin_rise_b_b in_rise_b_b 0 pwl(0 0 2.1e-09 0 2.2e-09 {vdd})} \
    {vin_fall_b_a in_fall_b_a 0 pwl(0 {vdd} 1e-09 {vdd} 1.1e-09 0)} \
    {vin_fall_b_b in_fall_b_b 0 pwl(0 {vdd} 2.1e-09 {vdd} 2.2e-09 0)}]

test keeper-2.2 {flips: keeper and lifted copies share the inputs, 5 fF on each Y} -body {
    lmap line [split $c2_1_deck \n] {
        if {![regexp {^(xflip|cload)_[a-z]+_rise_a } $line]} continue
        set line
    }
} -result [list \
    {xflip_keeper_rise_a in_rise_a_a in_rise_a_b y_keeper_rise_a vpwr 0 c2_1} \
    {cload_keeper_rise_a y_keeper_rise_a 0 5e-15} \
    {xflip_lifted_rise_a in_rise_a_a in_rise_a_b y_lifted_rise_a vpwr 0 x_lifted_rise_a c2_1_lifted} \
    {cload_lifted_rise_a y_lifted_rise_a 0 5e-15}]

test keeper-2.3 {ratios: X at VDD/2, inputs low with Y high, inputs high with Y low} -body {
    lmap line [split $c2_1_deck \n] {
        if {![regexp {^(xratio|vx|vyhigh)} $line]} continue
        set line
    }
} -result [list \
    {vyhigh yhigh 0 {vdd}} \
    {vx_n_probe x_n_probe 0 {vdd/2}} \
    {xratio_n_probe 0 0 yhigh vpwr 0 x_n_probe c2_1_probe} \
    {vx_n_lifted x_n_lifted 0 {vdd/2}} \
    {xratio_n_lifted 0 0 yhigh vpwr 0 x_n_lifted c2_1_lifted} \
    {vx_p_probe x_p_probe 0 {vdd/2}} \
    {xratio_p_probe vpwr vpwr 0 vpwr 0 x_p_probe c2_1_probe} \
    {vx_p_lifted x_p_lifted 0 {vdd/2}} \
    {xratio_p_lifted vpwr vpwr 0 vpwr 0 x_p_lifted c2_1_lifted}]

test keeper-2.4 {measures: input to Y at half the supply, same edge} -body {
    lmap line [split $c2_1_deck \n] {
        if {![string match "meas tran delay_keeper_fall_b *" $line]} continue
        set line
    }
} -result [list {meas tran delay_keeper_fall_b trig v(in_fall_b_b) val=$vhalf fall=1 targ v(y_keeper_fall_b) val=$vhalf fall=1}]

test keeper-2.5 {a tied pin stays at its level and never switches} -body {
    set subckt [keeper::read_subckt [file join $cases reset.spice] c2rn_1]
    set text [keeper::deck c2rn_1 [dict get $subckt ports] Y x {RN 1} h c n]
    list [lmap line [split $text \n] {
        if {![string match "xratio_*_probe *" $line] && ![string match "xflip_keeper_rise_a *" $line]} continue
        set line
    }] [lmap case [keeper::cases [keeper::inputs [dict get $subckt ports] Y {RN 1}]] {lindex $case 0}]
} -result [list [list \
    {xratio_n_probe 0 0 vpwr yhigh vpwr 0 x_n_probe c2rn_1_probe} \
    {xratio_p_probe vpwr vpwr vpwr 0 vpwr 0 x_p_probe c2rn_1_probe} \
    {xflip_keeper_rise_a in_rise_a_a in_rise_a_b vpwr y_keeper_rise_a vpwr 0 c2rn_1}] \
    {rise_a fall_a rise_b fall_b}]

test keeper-2.6 {a tie level other than 0 or 1 fails} -body {
    keeper::arguments {c2rn_1 X -tie RN=2}
} -returnCodes error -result "-tie takes PIN=0 or PIN=1, not 'RN=2'"

# RN released last: A and B rise while RN holds Y low, then RN rises
# 1 ns after they settle, and the measure runs from RN's own edge.
test keeper-2.7 {a pin released last starts off its tie level and switches onto it last} -body {
    set subckt [keeper::read_subckt [file join $cases reset.spice] c2rn_1]
    set ports [dict get $subckt ports]
    set text [keeper::deck c2rn_1 $ports Y x {RN 1} h c n {RN rise}]
    list [lmap line [split $text \n] {
        if {![string match "vin_rise_rn_*" $line] && ![string match "meas tran delay_keeper_rise_rn *" $line]} continue
        set line
    }] [lmap case [keeper::cases [keeper::inputs $ports Y {RN 1}] {RN rise}] {lindex $case 0}]
} -result [list [list \
    {vin_rise_rn_a in_rise_rn_a 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})} \
    {vin_rise_rn_b in_rise_rn_b 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})} \
    {vin_rise_rn_rn in_rise_rn_rn 0 pwl(0 0 2.1e-09 0 2.2e-09 {vdd})} \
    {meas tran delay_keeper_rise_rn trig v(in_rise_rn_rn) val=$vhalf rise=1 targ v(y_keeper_rise_rn) val=$vhalf rise=1}] \
    {rise_a fall_a rise_b fall_b rise_rn}]

# A pin tied low and released last for a rise of Y falls onto its tie
# level, so its own edge and Y's differ.
test keeper-2.8 {a pin released last against Y's edge is measured from its own edge} -body {
    set subckt [keeper::read_subckt [file join $cases reset.spice] c2rn_1]
    set text [keeper::deck c2rn_1 [dict get $subckt ports] Y x {RN 0} h c n {RN rise}]
    lmap line [split $text \n] {
        if {![string match "vin_rise_rn_rn *" $line] && ![string match "meas tran delay_lifted_rise_rn *" $line]} continue
        set line
    }
} -result [list \
    {vin_rise_rn_rn in_rise_rn_rn 0 pwl(0 {vdd} 2.1e-09 {vdd} 2.2e-09 0)} \
    {meas tran delay_lifted_rise_rn trig v(in_rise_rn_rn) val=$vhalf fall=1 targ v(y_lifted_rise_rn) val=$vhalf rise=1}]

test keeper-2.9 {a pin released last without a tie level fails} -body {
    keeper::arguments {c2rn_1 X -last RN=rise}
} -returnCodes error -result "-last RN needs -tie RN, the level that RN is released onto"

test keeper-2.10 {a release edge other than rise or fall fails} -body {
    keeper::arguments {c2rn_1 X -tie RN=1 -last RN=up}
} -returnCodes error -result "-last takes PIN=rise or PIN=fall, not 'RN=up'"

test keeper-2.11 {the slowdown of a pin released last counts toward the largest} -body {
    set values {supply_n_probe -6e-05 supply_n_lifted -9e-05 supply_p_probe 4e-05 supply_p_lifted 6e-05}
    foreach name {rise_a fall_a rise_b fall_b} {
        dict set values delay_keeper_$name 1.1e-10
        dict set values delay_lifted_$name 1e-10
    }
    dict set values delay_keeper_rise_rn 1.3e-10
    dict set values delay_lifted_rise_rn 1e-10
    set found [keeper::figures $values {A B} {RN rise}]
    format %.3f [dict get $found flip_slowdown]
} -result 1.300

# ----------------------------------------------------------------------
# ngspice output and figures
# ----------------------------------------------------------------------
test keeper-3.1 {every result is read} -body {
    set values [keeper::results $log_lines $names]
    list [dict size $values] [dict get $values supply_n_probe] [dict get $values delay_lifted_fall_b]
} -result {12 -6.43111E-05 1.79253E-10}

test keeper-3.2 {a missing result fails} -body {
    keeper::results [regsub -line {^result delay_lifted_fall_b .*$} $log_lines ""] $names
} -returnCodes error -result "ngspice printed no delay_lifted_fall_b"

test keeper-3.3 {a garbled result fails} -body {
    keeper::results [string map {1.22728E-10 1.22.7E-10} $log_lines] $names
} -returnCodes error -result "ngspice gave '1.22.7E-10' for delay_lifted_rise_b, which is no number"

test keeper-3.4 {an empty result from a failed measure fails} -body {
    keeper::results [string map {"delay_keeper_rise_a = 1.4531E-10" "delay_keeper_rise_a = "} $log_lines] $names
} -returnCodes error -result "ngspice gave '' for delay_keeper_rise_a, which is no number"

test keeper-3.5 {an ngspice error line fails} -body {
    keeper::results "Error: measure  delay_keeper_rise_a  trig(TARG) : out of interval\n$log_lines" $names
} -returnCodes error -result "ngspice reported 'Error: measure  delay_keeper_rise_a  trig(TARG) : out of interval'"

test keeper-3.6 {output without the end mark fails} -body {
    keeper::results [string map {keeper_bench_end ""} $log_lines] $names
} -returnCodes error -result "the ngspice output ends before its end mark"

test keeper-3.7 {currents and ratios from the source currents} -body {
    set found [keeper::figures [keeper::results $log_lines $names] {A B}]
    lmap name {nmos_keeper_ua pmos_stack_ua ratio_n pmos_keeper_ua nmos_stack_ua ratio_p} {
        format %.5g [dict get $found $name]
    }
} -result {25.542 89.853 0.28426 46.491 186.96 0.24866}

test keeper-3.8 {the larger slowdown is taken, Y falling the larger} -body {
    set found [keeper::figures [keeper::results $log_lines $names] {A B}]
    list [format %.5g [dict get $found flip_slowdown]] [format %.5g [dict get $found flip_fall_b_slowdown]] \
        [format %.5g [dict get $found flip_fall_b_keeper_ps]] [format %.5g [dict get $found flip_fall_b_lifted_ps]]
} -result {1.3836 1.3836 248.01 179.25}

test keeper-3.9 {the larger slowdown is taken, Y rising the larger} -body {
    set lines [string map {"delay_keeper_rise_a = 1.4531E-10" "delay_keeper_rise_a = 2.9E-10"} $log_lines]
    set found [keeper::figures [keeper::results $lines $names] {A B}]
    list [format %.5g [dict get $found flip_slowdown]] [format %.5g [dict get $found flip_rise_a_slowdown]]
} -result {2.2441 2.2441}

test keeper-3.10 {a keeper current against its sense fails} -body {
    set lines [string map {"supply_n_probe = -6.43111E-05" "supply_n_probe = -9.5E-05"} $log_lines]
    keeper::figures [keeper::results $lines $names] {A B}
} -returnCodes error -result "the NMOS keeper does not pull X down at VDD/2 (-5.1469e-06 A)"

test keeper-3.11 {a stack current against its sense fails} -body {
    set lines [string map {"supply_p_lifted = 0.000186964" "supply_p_lifted = -1E-06" \
        "supply_p_probe = 0.000140473" "supply_p_probe = -2E-06"} $log_lines]
    keeper::figures [keeper::results $lines $names] {A B}
} -returnCodes error -result "the NMOS stack does not pull X down at VDD/2 (-1e-06 A)"

# A cut or switched-off keeper leaves the source on X unchanged when its
# drains are lifted. Within 1 nA of zero the keeper's current is written
# as zero, for the keeper current rows; 1.1 nA against its sense fails.
# supply_n_lifted is -8.98531E-05 A, so a probe of -8.98540E-05 A gives
# -0.9 nA and one of -8.98542E-05 A gives -1.1 nA.
test keeper-3.13 {a keeper with no current gives zero, not an error} -body {
    set lines [string map {"supply_n_probe = -6.43111E-05" "supply_n_probe = -8.98531E-05"} $log_lines]
    set found [keeper::figures [keeper::results $lines $names] {A B}]
    list [dict get $found nmos_keeper_ua] [dict get $found ratio_n]
} -result {0.0 0.0}

test keeper-3.14 {a keeper current 0.9 nA against its sense is noise, written as zero} -body {
    set lines [string map {"supply_n_probe = -6.43111E-05" "supply_n_probe = -8.9854E-05"} $log_lines]
    dict get [keeper::figures [keeper::results $lines $names] {A B}] nmos_keeper_ua
} -result 0.0

test keeper-3.15 {a keeper current 1.1 nA against its sense fails} -body {
    set lines [string map {"supply_n_probe = -6.43111E-05" "supply_n_probe = -8.98542E-05"} $log_lines]
    keeper::figures [keeper::results $lines $names] {A B}
} -returnCodes error -result "the NMOS keeper does not pull X down at VDD/2 (-1.1e-09 A)"

test keeper-3.12 {a delay that is not positive fails} -body {
    set lines [string map {"delay_lifted_fall_a = 1.83474E-10" "delay_lifted_fall_a = -1E-12"} $log_lines]
    keeper::figures [keeper::results $lines $names] {A B}
} -returnCodes error -result "flip fall_a has a delay that is not positive (2.47419E-10 s against the keeper, -1E-12 s lifted)"

# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------
test keeper-4.1 {a missing header variable fails} -body {
    set pipe [open |[list env -u SIGNOFF_HEADER SIGNOFF_NETLIST=x SIGNOFF_DIR=$scratch \
        [info nameofexecutable] $keeper_script c2_1 X 2>@1] r]
    finish $pipe
} -result "1\nkeeper.tcl: SIGNOFF_HEADER is not set"

test keeper-4.2 {a netlist without a keeper fails before ngspice runs} -body {
    finish [launch $tt_header [file join $cases missing.spice] [file join $scratch missing] c2_1 X]
} -result "1\nkeeper.tcl: no nfet keeper in c2_1: no nfet has its gate on Y and a source or drain on X"

test keeper-4.3 {a failing ngspice run exits non-zero} -body {
    finish [launch $nokit_header [file join $cases c2_1.spice] [file join $scratch nokit] c2_1 X]
} -result "1\nkeeper.tcl: ngspice exited with status 1 (log [file join $scratch nokit keeper_c2_1.log])"

test keeper-4.4 {a flip that never completes exits non-zero} -body {
    finish $strong_run
} -result "1\nkeeper.tcl: ngspice reported 'Error: measure  delay_keeper_rise_a  trig(TARG) : out of interval'"

# ----------------------------------------------------------------------
# extracted ratios against the schematic's device currents at tt
# ----------------------------------------------------------------------
# The schematic deck reads each device's own drain current, and the
# bench takes the keeper's as the change of the X source current when
# the keeper drains are lifted, on the extracted netlist. The tt runs
# agree to better than 0.001%. The allowance is 1%, so that a factor of
# 2 fails, and so do swapped directions, whose currents differ by a
# factor of 1.8 (keepers) and 2.1 (stacks).
set schematic [finish $schematic_run]
set extracted [finish $extracted_run]

proc near {value reference fraction} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $fraction} {
        return ok
    }
    return [format "%g against %g, %.3f%% apart" $value $reference [expr {100 * $difference}]]
}

test keeper-5.1 {extracted ratio_n agrees with the schematic device currents} -body {
    near [figure $extracted ratio_n] [figure $schematic nmos_keeper_to_pmos_stack] 0.01
} -result ok

test keeper-5.2 {extracted ratio_p agrees with the schematic device currents} -body {
    near [figure $extracted ratio_p] [figure $schematic pmos_keeper_to_nmos_stack] 0.01
} -result ok

test keeper-5.3 {each keeper and stack current agrees with the schematic} -body {
    lmap name {nmos_keeper_ua pmos_stack_ua pmos_keeper_ua nmos_stack_ua} {
        near [figure $extracted $name] [figure $schematic $name] 0.01
    }
} -result {ok ok ok ok}

test keeper-5.4 {the flip slowdown is the largest of the four flips} -body {
    set parts {}
    foreach case {rise_a fall_a rise_b fall_b} {
        set slowdown [figure $extracted flip_${case}_slowdown]
        set ratio [expr {[figure $extracted flip_${case}_keeper_ps] / [figure $extracted flip_${case}_lifted_ps]}]
        lappend parts [near $slowdown $ratio 1e-4]
        lappend slowdowns $slowdown
    }
    list $parts [expr {[figure $extracted flip_slowdown] == [tcl::mathfunc::max {*}$slowdowns]}]
} -result {{ok ok ok ok} 1}

# ----------------------------------------------------------------------
# cleanup
# ----------------------------------------------------------------------
file delete -force $scratch
cleanupTests
