# ======================================================================
# write.test    shared-write bench netlist, deck, figures and runs
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases write]
set write_script [file join $root benches write.tcl]
set bench_run [file join $root benches run.sh]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-write-[pid]-[clock clicks]]
file mkdir $scratch
set ::env(BENCH_RUNS) [file join $scratch runs]

source $write_script
source [file join $root tests benchrun.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc netlist {name {cell lat_1}} {
    return [keeper::read_subckt [file join $::cases $name.spice] $cell]
}

proc lines_of {text name} {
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

proc matching {text pattern} {
    lmap line [split $text \n] {
        if {![regexp $pattern $line]} continue
        set line
    }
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

proc joined {path args} {
    set text ""
    foreach part $args {
        set channel [open $part r]
        append text [read $channel] \n
        close $channel
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# write.tcl as signoff starts it at tt_025C_1v80.
proc launch {header netlist folder args} {
    file mkdir $folder
    set command [list env -u SIGNOFF_SEED \
        SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        SIGNOFF_SEED= SIGNOFF_RES=typ SIGNOFF_CAP=typ SIGNOFF_HBT=typ \
        [info nameofexecutable] $::write_script {*}$args]
    return [open |[concat $command [list 2>@1]] r]
}

# Every result at the given delays: each edge of the D write and of
# the reopen as {written reference} for every latch, and 100 ps for
# each driver. The reopen is 100 ps in both copies unless given.
proc values {rise fall {reopen_rise {1e-10 1e-10}} {reopen_fall {1e-10 1e-10}}} {
    set values {}
    foreach edge {rise fall} {
        foreach copy {written reference} {
            dict set values drive_${copy}_$edge 1e-10
        }
        for {set index 1} {$index <= 8} {incr index} {
            lassign [set $edge] written reference
            dict set values delay_written_${edge}_$index $written
            dict set values delay_reference_${edge}_$index $reference
            lassign [set reopen_$edge] written reference
            dict set values reopen_written_${edge}_$index $written
            dict set values reopen_reference_${edge}_$index $reference
        }
    }
    return $values
}

# flip_slowdown and the four parts' slowdowns, to three places.
proc parts {values} {
    set found [write::figures $values]
    lmap name {rise_slowdown fall_slowdown reopen_rise_slowdown reopen_fall_slowdown flip_slowdown} {
        format %.3f [dict get $found $name]
    }
}

proc log_text {values} {
    set text ""
    dict for {name value} $values {
        append text "result $name = $value\n"
    }
    return "${text}$keeper::end_mark\n"
}

# ----------------------------------------------------------------------
# ngspice runs, started first and read at the end
# ----------------------------------------------------------------------
set tt_header    [header [file join $scratch tt] tt]
set nokit_header [header [file join $scratch nokit] nokit]
set schematic [joined [file join $scratch schematic.spice] \
    [file join $root build netlist lat_1.spice] [file join $root build netlist inv_1.spice]]
set lifted_run  [start [file join $cases lifted_tt.sp]]
set lifted_reopen_run [start [file join $cases lifted_reopen_tt.sp]]
set bench_tt  [launch $tt_header $schematic [file join $scratch tt] lat_1]

# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------
test write-1.1 {the keeper devices are found by their nets, not their names} -body {
    set subckt [netlist lat_1]
    set found  [keeper::find_keeper $subckt lat_1 keep store_n]
    lmap type {n p} {lindex [dict get $subckt lines] [dict get $found $type] 0}
} -result {X3 X7}

test write-1.2 {the lifted copy moves the keeper's terminals on keep to their rails and keeps the sustainer} -body {
    set subckt [netlist lat_1]
    set lifted [lines_of [write::lifted $subckt lat_1] lat_1_lifted]
    list [lindex $lifted 0] [line_of $lifted X3] [line_of $lifted X7] \
        [line_of $lifted X1] [line_of $lifted X6] \
        [expr {[lrange $lifted 1 end-1] eq [lreplace [lreplace [dict get $subckt lines] \
            3 3 [line_of $lifted X3]] 7 7 [line_of $lifted X7]]}]
} -result [list {.subckt lat_1_lifted D G Q VPWR VGND keep} \
    {X3 VGND store_n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} \
    {X7 VPWR store_n VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15} \
    {X1 keep gate_n store VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} \
    {X6 store G keep VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15} 1]

test write-1.3 {a latch without an NMOS keeper device fails} -body {
    write::lifted [netlist missing] lat_1
} -returnCodes error -result "no nfet keeper in lat_1: no nfet has its gate on store_n and a source or drain on keep"

test write-1.4 {a keeper line that has lost a node fails} -body {
    write::lifted [netlist garbled] lat_1
} -returnCodes error -result "garbled transistor line 'X7 keep store_n VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15'"

test write-1.5 {a netlist without the driver fails} -body {
    netlist no_driver inv_1
} -returnCodes error -result "[file join $cases no_driver.spice] has no .subckt inv_1"

test write-1.6 {a latch without its enable port fails} -body {
    write::check_ports [dict create ports {D Q VPWR VGND}] lat_1 {D G Q}
} -returnCodes error -result "lat_1 has no port G (D Q VPWR VGND)"

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
set deck [write::deck lat_1 {D G Q VPWR VGND} inv_1 {A Y VPWR VGND} keep header.spice cells.spice copies.spice]

test write-2.1 {inputs: 60 ps from 20% to 80% at 1 ns, G high from the start} -body {
    matching $deck {^v(sup|gate|in_rise|in_fall) }
} -result [list \
    {vsup  vpwr 0 {vdd}} \
    {vgate gate 0 {vdd}} \
    {vin_rise in_rise 0 pwl(0 {vdd} 1e-09 {vdd} 1.1e-09 0)} \
    {vin_fall in_fall 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})}]

test write-2.2 {one driver into eight latches for each edge and copy, 5 fF on each Q} -body {
    list [llength [matching $deck {^xdrive_(written|reference)_}]] [llength [matching $deck {^xlatch_written_rise_}]] \
        [llength [matching $deck {^xlatch_reference_fall_}]] [lsort -unique [lmap line [matching $deck {^cload_}] {lindex $line end}]] \
        [matching $deck {^xdrive_reference_fall }]
} -result {4 8 8 5e-15 {{xdrive_reference_fall in_fall d_reference_fall vpwr 0 inv_1}}}

test write-2.3 {the written latch is the cell, the reference its lifted copy on the same driver} -body {
    matching $deck {^xlatch_[a-z]+_rise_3 }
} -result [list \
    {xlatch_written_rise_3 d_written_rise gate q_written_rise_3 vpwr 0 lat_1} \
    {xlatch_reference_rise_3 d_reference_rise gate q_reference_rise_3 vpwr 0 keep_rise_3 lat_1_lifted}]

test write-2.4 {measures: D to Q at half the supply on the same edge, and the driver from its input} -body {
    matching $deck {^meas tran (delay_reference_fall_8|drive_written_rise) }
} -result [list \
    {meas tran drive_written_rise trig v(in_rise) val=$vhalf fall=1 targ v(d_written_rise) val=$vhalf rise=1} \
    {meas tran delay_reference_fall_8 trig v(d_reference_fall) val=$vhalf fall=1 targ v(q_reference_fall_8) val=$vhalf fall=1}]

test write-2.5 {reopen inputs: G falls at 1 ns and rises at 3 ns, D moves at 2 ns, all 60 ps from 20% to 80%} -body {
    matching $deck {^v(reopen|in_reopen_)}
} -result [list \
    {vreopen reopen 0 pwl(0 {vdd} 1e-09 {vdd} 1.1e-09 0 3e-09 0 3.1e-09 {vdd})} \
    {vin_reopen_rise in_reopen_rise 0 pwl(0 {vdd} 2e-09 {vdd} 2.1e-09 0)} \
    {vin_reopen_fall in_reopen_fall 0 pwl(0 0 2e-09 0 2.1e-09 {vdd})}]

test write-2.6 {the reopen has its own driver and eight latches for each edge and copy, all on the reopen G} -body {
    list [llength [matching $deck {^xdrive_reopen_}]] [llength [matching $deck {^xlatch_reopen_written_fall_}]] \
        [llength [matching $deck {^xlatch_reopen_reference_rise_}]] [llength [matching $deck {^cload_reopen_}]] \
        [matching $deck {^xdrive_reopen_written_rise }] [matching $deck {^xlatch_reopen_[a-z]+_fall_3 }]
} -result [list 4 8 8 32 \
    {{xdrive_reopen_written_rise in_reopen_rise d_reopen_written_rise vpwr 0 inv_1}} \
    [list {xlatch_reopen_written_fall_3 d_reopen_written_fall reopen q_reopen_written_fall_3 vpwr 0 lat_1} \
        {xlatch_reopen_reference_fall_3 d_reopen_reference_fall reopen q_reopen_reference_fall_3 vpwr 0 keep_reopen_fall_3 lat_1_lifted}]]

test write-2.7 {reopen measures: from the first rise of G to each Q edge at half the supply} -body {
    matching $deck {^meas tran (reopen_written_rise_1|reopen_reference_fall_8) }
} -result [list \
    {meas tran reopen_written_rise_1 trig v(reopen) val=$vhalf rise=1 targ v(q_reopen_written_rise_1) val=$vhalf rise=1} \
    {meas tran reopen_reference_fall_8 trig v(reopen) val=$vhalf rise=1 targ v(q_reopen_reference_fall_8) val=$vhalf fall=1}]

test write-2.8 {the D write's latches are on the steady G, the reopen's on its ramp} -body {
    list [llength [matching $deck {^xlatch_(written|reference)_[a-z]+_[0-9] [^ ]+ gate }]] \
        [llength [matching $deck {^xlatch_reopen_[a-z]+_[a-z]+_[0-9] [^ ]+ reopen }]]
} -result {32 32}

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
test write-3.1 {the slower fall is taken over a faster rise} -body {
    set found [write::figures [values {1.1e-10 1e-10} {1.3e-10 1e-10}]]
    format "%.3f %.3f %.3f" [dict get $found rise_slowdown] [dict get $found fall_slowdown] [dict get $found flip_slowdown]
} -result {1.100 1.300 1.300}

test write-3.2 {the slower rise is taken over a faster fall} -body {
    set found [write::figures [values {1.3e-10 1e-10} {1.1e-10 1e-10}]]
    format %.3f [dict get $found flip_slowdown]
} -result 1.300

test write-3.3 {the slowest latch of an edge is taken, first or last} -body {
    set early [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set early delay_written_rise_1 1.2e-10
    set late [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set late delay_written_rise_8 1.2e-10
    lmap values [list $early $late] {
        set found [write::figures $values]
        format "%d %.1f %.3f" [dict get $found rise_latch] [dict get $found rise_written_ps] [dict get $found flip_slowdown]
    }
} -result {{1 120.0 1.200} {8 120.0 1.200}}

test write-3.4 {a written delay of zero fails} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set values delay_written_fall_4 0
    write::figures $values
} -returnCodes error -result "latch 4 on the fall has a delay that is not positive (0 s written, 1e-10 s lifted)"

test write-3.5 {a reference delay just above zero is taken} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set values delay_reference_fall_4 1e-15
    format %.0f [dict get [write::figures $values] flip_slowdown]
} -result 100000

test write-3.6 {a negative reference delay fails} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set values delay_reference_rise_2 -1e-15
    write::figures $values
} -returnCodes error -result "latch 2 on the rise has a delay that is not positive (1e-10 s written, -1e-15 s lifted)"

test write-3.7 {a driver delay of zero fails} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set values drive_reference_fall 0
    write::figures $values
} -returnCodes error -result "the driver's fall delay is not positive (0 s, reference)"

test write-3.8 {every result is read from the log} -body {
    set values [keeper::results [log_text [values {1.1e-10 1e-10} {1.2e-10 1e-10}]] [write::result_names]]
    list [dict size $values] [dict get $values delay_written_fall_8] [dict get $values reopen_reference_rise_1]
} -result {68 1.2e-10 1e-10}

test write-3.9 {a log that lacks one result fails} -body {
    set values [values {1.1e-10 1e-10} {1.2e-10 1e-10}]
    dict unset values delay_reference_rise_5
    keeper::results [log_text $values] [write::result_names]
} -returnCodes error -result "ngspice printed no delay_reference_rise_5"

test write-3.10 {a result that is no number fails} -body {
    set values [values {1.1e-10 1e-10} {1.2e-10 1e-10}]
    dict set values delay_written_fall_2 1.2e-10x
    keeper::results [log_text $values] [write::result_names]
} -returnCodes error -result "ngspice gave '1.2e-10x' for delay_written_fall_2, which is no number"

test write-3.11 {a log cut short before its end mark fails} -body {
    set text [log_text [values {1.1e-10 1e-10} {1.2e-10 1e-10}]]
    keeper::results [string map [list $keeper::end_mark ""] $text] [write::result_names]
} -returnCodes error -result "the ngspice output ends before its end mark"

test write-3.12 {a failed measure in the log fails} -body {
    set text [log_text [values {1.1e-10 1e-10} {1.2e-10 1e-10}]]
    keeper::results "Error: measure  delay_written_rise_1  targ(TARG) : out of interval\n$text" [write::result_names]
} -returnCodes error -result "ngspice reported 'Error: measure  delay_written_rise_1  targ(TARG) : out of interval'"

test write-3.13 {the largest of the four parts is taken, first, second, third or last} -body {
    list \
        [parts [values {1.4e-10 1e-10} {1.3e-10 1e-10} {1.2e-10 1e-10} {1.1e-10 1e-10}]] \
        [parts [values {1.3e-10 1e-10} {1.4e-10 1e-10} {1.1e-10 1e-10} {1.2e-10 1e-10}]] \
        [parts [values {1.2e-10 1e-10} {1.1e-10 1e-10} {1.4e-10 1e-10} {1.3e-10 1e-10}]] \
        [parts [values {1.1e-10 1e-10} {1.2e-10 1e-10} {1.3e-10 1e-10} {1.4e-10 1e-10}]]
} -result [list \
    {1.400 1.300 1.200 1.100 1.400} \
    {1.300 1.400 1.100 1.200 1.400} \
    {1.200 1.100 1.400 1.300 1.400} \
    {1.100 1.200 1.300 1.400 1.400}]

test write-3.14 {a reopen just above the D write is taken} -body {
    format %.4f [dict get [write::figures [values {1.3e-10 1e-10} {1e-10 1e-10} {1.3001e-10 1e-10}]] flip_slowdown]
} -result 1.3001

test write-3.15 {the reopen parts are printed under their own names, from the slowest latch} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10} {1e-10 1e-10} {2e-10 1e-10}]
    dict set values reopen_written_fall_6 2.5e-10
    set found [write::figures $values]
    list [dict get $found reopen_fall_latch] [format %.1f [dict get $found reopen_fall_written_ps]] \
        [format %.1f [dict get $found reopen_fall_reference_ps]] [format %.3f [dict get $found reopen_fall_slowdown]] \
        [dict get $found reopen_rise_latch] [format %.3f [dict get $found flip_slowdown]]
} -result {6 250.0 100.0 2.500 1 2.500}

test write-3.16 {a reopen delay of zero fails} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set values reopen_written_fall_4 0
    write::figures $values
} -returnCodes error -result "latch 4 on the reopen fall has a delay that is not positive (0 s written, 1e-10 s lifted)"

test write-3.17 {a negative lifted reopen delay fails} -body {
    set values [values {1e-10 1e-10} {1e-10 1e-10}]
    dict set values reopen_reference_rise_7 -1e-15
    write::figures $values
} -returnCodes error -result "latch 7 on the reopen rise has a delay that is not positive (1e-10 s written, -1e-15 s lifted)"

test write-3.18 {a log that lacks one reopen result fails} -body {
    set values [values {1.1e-10 1e-10} {1.2e-10 1e-10}]
    dict unset values reopen_reference_fall_8
    keeper::results [log_text $values] [write::result_names]
} -returnCodes error -result "ngspice printed no reopen_reference_fall_8"

test write-3.19 {a failed reopen measure in the log fails} -body {
    set text [log_text [values {1.1e-10 1e-10} {1.2e-10 1e-10}]]
    keeper::results "Error: measure  reopen_written_rise_3  targ(TARG) : out of interval\n$text" [write::result_names]
} -returnCodes error -result "ngspice reported 'Error: measure  reopen_written_rise_3  targ(TARG) : out of interval'"

test write-3.20 {figures without the reopen results fail} -body {
    set values [values {1.1e-10 1e-10} {1.2e-10 1e-10}]
    dict unset values reopen_written_rise_1
    write::figures $values
} -returnCodes error -result {key "reopen_written_rise_1" not known in dictionary}

# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------
test write-4.1 {a missing netlist variable fails} -body {
    set pipe [open |[list env -u SIGNOFF_NETLIST SIGNOFF_HEADER=x SIGNOFF_DIR=$scratch \
        [info nameofexecutable] $write_script lat_1 2>@1] r]
    finish $pipe
} -result "1\nwrite.tcl: SIGNOFF_NETLIST is not set"

test write-4.2 {a netlist without the driver fails before ngspice runs} -body {
    finish [launch $tt_header [file join $cases no_driver.spice] [file join $scratch no_driver] lat_1]
} -result "1\nwrite.tcl: [file join $cases no_driver.spice] has no .subckt inv_1"

test write-4.3 {a failing ngspice run exits non-zero} -body {
    finish [launch $nokit_header [file join $cases lat_1.spice] [file join $scratch nokit] lat_1]
} -result "1\nwrite.tcl: ngspice exited with status 1 (log [file join $scratch nokit write_lat_1.log])"

test write-4.4 {a second cell argument fails} -body {
    write::arguments {lat_1 inv_1}
} -returnCodes error -result "usage: write.tcl CELL"

# ----------------------------------------------------------------------
# bench against the deck with the keeper lifted in its text, tt on the schematic
# ----------------------------------------------------------------------
# Both simulate the same netlist, and agree to better than 0.01% at tt.
# The allowance is 1%, so that a factor of 2 fails, and so does a
# swapped edge, whose delays differ by 20%.
set bench [finish $bench_tt]
set lifted [finish $lifted_run]
set lifted_reopen [finish $lifted_reopen_run]

proc near {value reference fraction} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $fraction} {
        return ok
    }
    return [format "%g against %g, %.3f%% apart" $value $reference [expr {100 * $difference}]]
}

test write-5.1 {each D-to-Q delay agrees with the deck with the keeper lifted in its text} -body {
    lmap name {rise_written_ps rise_reference_ps fall_written_ps fall_reference_ps} {
        near [figure $bench $name] [figure $lifted $name] 0.01
    }
} -result {ok ok ok ok}

test write-5.2 {each edge's slowdown agrees with the deck with the keeper lifted in its text} -body {
    lmap edge {rise fall} {
        near [figure $bench ${edge}_slowdown] \
            [expr {[figure $lifted ${edge}_written_ps] / [figure $lifted ${edge}_reference_ps]}] 0.01
    }
} -result {ok ok}

test write-5.3 {the figure is the slowest of the D write's and the reopen's edges} -body {
    expr {[figure $bench flip_slowdown] == max([figure $bench rise_slowdown], [figure $bench fall_slowdown],
        [figure $bench reopen_rise_slowdown], [figure $bench reopen_fall_slowdown])}
} -result 1

# The reopen's edges differ by about 20% in slowdown at tt, so a
# swapped edge fails the 1% allowance too.
test write-5.4 {each G-to-Q delay of the reopen agrees with the deck with the keeper lifted in its text} -body {
    lmap name {reopen_rise_written_ps reopen_rise_reference_ps reopen_fall_written_ps reopen_fall_reference_ps} {
        near [figure $bench $name] [figure $lifted_reopen $name] 0.01
    }
} -result {ok ok ok ok}

test write-5.5 {each reopen slowdown agrees with the deck with the keeper lifted in its text} -body {
    lmap edge {rise fall} {
        near [figure $bench reopen_${edge}_slowdown] \
            [expr {[figure $lifted_reopen reopen_${edge}_written_ps] / [figure $lifted_reopen reopen_${edge}_reference_ps]}] 0.01
    }
} -result {ok ok}

# ----------------------------------------------------------------------
# cleanup
# ----------------------------------------------------------------------
file delete -force $scratch
cleanupTests
