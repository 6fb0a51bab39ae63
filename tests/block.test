# ======================================================================
# block.test    netlist comparison of the routed block
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set compare   [file join $root block compare_netlist.tcl]
set netlist   [file join $root block muller_pipeline.v]
set final     [file join $root build block 6_final.odb]
set faults    [file join $root tests faults]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-block-[pid]-[clock clicks]]
file mkdir $scratch

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc need_final {} {
    if {![file isfile $::final]} {
        error "no routed database at $::final, so nothing was compared (make block builds it)"
    }
    return $::final
}

# Returns the exit code and the whole output, one line each.
proc compare {odb verilog} {
    set command [list env BLOCK_ODB=$odb BLOCK_VERILOG=$verilog \
        openroad -no_init -no_splash -exit $::compare]
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return "$code\n$output"
}

# A copy of the netlist with one deliberate bug from tests/faults.
proc faulty {case patch} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set copy [file join $folder muller_pipeline.v]
    exec patch -s -o $copy $::netlist < [file join $::faults $patch]
    return $copy
}

proc written {case text {name muller_pipeline.v}} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The text must occur exactly once, so that a case can never pass
# because its edit missed.
proc edited {case old new} {
    set channel [open $::netlist r]
    set text [read $channel]
    close $channel
    set shorter [string map [list $old ""] $text]
    set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
    if {$count != 1} {
        error "edit of the netlist: '$old' found $count times"
    }
    return [written $case [string map [list $old $new] $text]]
}

# A copy of the final database changed by a few OpenROAD commands. The
# copy's dont_touch marks are lifted first, since they forbid the edits.
# add_instance connects the new instance's supply pins as the flow's
# global_connect would.
set prelude {
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        $inst setDoNotTouch 0
    }
    foreach net [$block getNets] {
        $net setDoNotTouch 0
    }
    proc add_instance {name master} {
        set block [ord::get_db_block]
        set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
        foreach pin {VPWR VGND} {
            [$inst findITerm $pin] connect [$block findNet $pin]
        }
    }
}

proc database {case commands} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set odb [file join $folder 6_final.odb]
    set script [file join $folder change.tcl]
    set channel [open $script w]
    puts $channel "read_db [need_final]"
    puts $channel $::prelude
    puts $channel $commands
    puts $channel "write_db $odb"
    close $channel
    exec openroad -no_init -no_splash -exit $script
    return $odb
}

# ----------------------------------------------------------------------
# routed block as built
# ----------------------------------------------------------------------
test block-1.1 {the final database matches the source netlist} -body {
    compare [need_final] $netlist
} -match regexp -result {^0\ncompare: 35 instances, 100 connections, [1-9][0-9]* tap and fill instances\ncompare_netlist: PASS$}

# ----------------------------------------------------------------------
# netlist faults
# ----------------------------------------------------------------------
set cases {
    2.1  "an instance removed from the netlist"     remove_delay2_b.patch
         {added instance delay2_b \(inv_1\)}
    2.2  "an instance resized in the netlist"       resize_ack_inv1.patch
         {resized instance ack_inv1: inv_9 in the netlist, inv_1 in the database}
    2.3  "a pin moved to another net"               rewire_stage1_b.patch
         {changed connection stage1/B: ack_n2 in the netlist, ack_n1 in the database}
    2.4  "an instance the database lacks"           add_delay3_c.patch
         {removed instance delay3_c \(inv_1\)}
}

foreach {case title patch pattern} $cases {
    test block-$case "$title fails" -body {
        compare [need_final] [faulty $case $patch]
    } -match regexp -result "^1\n(compare: \[^\n\]*\n)*compare: $pattern\n(compare: \[^\n\]*\n)*compare_netlist: FAIL \\(1 differences\\)\$"
}

set cases {
    2.5  "a port only in the netlist"
         "    output wire data_out\n);"
         "    output wire data_out,\n    input  wire spare_in\n);"
         {removed port spare_in}
    2.6  "a connection only in the database"
         ".A(ack0),       .Y(delay1_mid)"
         ".A(ack0)"
         {changed connection delay1_a/Y: open in the netlist, delay1_mid in the database}
}

foreach {case title old new pattern} $cases {
    test block-$case "$title fails" -body {
        compare [need_final] [edited $case $old $new]
    } -match regexp -result "^1\n(compare: \[^\n\]*\n)*compare: $pattern\n(compare: \[^\n\]*\n)*compare_netlist: FAIL \\(1 differences\\)\$"
}

# ----------------------------------------------------------------------
# database faults
# ----------------------------------------------------------------------
set cases {
    3.1  "a supply pin left open"
         {[[$block findInst stage0] findITerm VPWR] disconnect}
         {unconnected supply pin stage0/VPWR}
    3.2  "an inverter added by the flow"
         {add_instance spare inv_1}
         {added instance spare \(inv_1\)}
    3.3  "a pin moved to another net by the flow"
         {set iterm [[$block findInst delay1_a] findITerm A]
          $iterm disconnect
          $iterm connect [$block findNet state2]}
         {changed connection delay1_a/A: ack0 in the netlist, state2 in the database}
    3.4  "a pin left open by the flow"
         {[[$block findInst delay3_b] findITerm Y] disconnect}
         {changed connection delay3_b/Y: stage3_req in the netlist, no net in the database}
    3.6  "a port removed by the flow"
         {odb::dbBTerm_destroy [$block findBTerm right_ack_b]}
         {removed port right_ack_b}
    3.7  "a port added by the flow"
         {odb::dbBTerm_create [$block findNet state1] spare_out}
         {added port spare_out}
}

foreach {case title commands pattern} $cases {
    test block-$case "$title fails" -body {
        compare [database $case $commands] $netlist
    } -match regexp -result "^1\n(compare: \[^\n\]*\n)*compare: $pattern\n(compare: \[^\n\]*\n)*compare_netlist: FAIL \\(1 differences\\)\$"
}

test block-3.5 {an added tap is an expected extra} -body {
    compare [database 3.5 {add_instance spare_tap tap}] $netlist
} -match regexp -result {^0\ncompare: 35 instances, 100 connections, [1-9][0-9]* tap and fill instances\ncompare_netlist: PASS$}

# ----------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------
test block-4.1 {a missing database fails} -body {
    compare [file join $scratch 4.1 6_final.odb] $netlist
} -match regexp -result {^2\ncompare_netlist: ERROR missing database [^\n]*/4\.1/6_final\.odb$}

test block-4.2 {a missing netlist fails} -body {
    compare [need_final] [file join $scratch 4.2 muller_pipeline.v]
} -match regexp -result {^2\ncompare_netlist: ERROR missing netlist [^\n]*/4\.2/muller_pipeline\.v$}

test block-4.3 {a database that is not one fails} -body {
    compare [written 4.3 "not a database\n" 6_final.odb] $netlist
} -match regexp -result {^2\ncompare_netlist: ERROR cannot read database [^\n]*/4\.3/6_final\.odb: [^\n]*$}

set cases {
    4.4  "a positional connection"
         "c2rn_1 stage0 (.A(left_req),   .B(ack_n0), .RN(reset_n), .Y(ack0));"
         "c2rn_1 stage0 (left_req, ack_n0, reset_n, ack0);"
         {cannot parse connection 'left_req'}
    4.5  "a module without endmodule"
         "endmodule"
         ""
         {[^\n]*: cannot parse, module muller_pipeline has no endmodule}
    4.6  "a netlist without the database's top"
         "module muller_pipeline ("
         "module muller_stages ("
         {[^\n]*: no module muller_pipeline, the database's top}
    4.7  "an assign statement"
         "    // stage controllers, emptied by reset_n"
         "    assign state1 = left_req;"
         {[^\n]*: cannot parse statement}
    4.8  "a pin connected twice"
         ".B(ack_n0), .RN(reset_n), .Y(ack0)"
         ".B(ack_n0), .B(ack_n1), .RN(reset_n), .Y(ack0)"
         {[^\n]*: pin B connected twice}
}

foreach {case title old new pattern} $cases {
    test block-$case "$title fails" -body {
        compare [need_final] [edited $case $old $new]
    } -match regexp -result "^2\ncompare_netlist: ERROR \[^\n\]*$pattern\$"
}

file delete -force $scratch
cleanupTests
