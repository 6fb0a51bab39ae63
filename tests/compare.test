# ======================================================================
# compare.test    our cells against the kit's at the reference point
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root char compare.tcl]
set stub      [file join $root tests cases compare_stub.lib]
set ours_lib  [file join $root lib throughfifo__tt_025C_1v80.lib]
set kit_lib   [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-compare-[pid]-[clock clicks]]
file mkdir $scratch

source $script

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the stub with edits, each of which must occur exactly once,
# so that a case can never pass because its edit missed.
proc stub_copy {case args} {
    set text [slurp $::stub]
    foreach {old new} $args {
        set shorter [string map [list $old ""] $text]
        set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
        if {$count != 1} {
            error "stub_copy: '$old' found $count times"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $case.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc stub_side {path cell} {
    set spec [dict get $compare::pairs [expr {$cell eq "stub_inv" ? "inv_1" : "c2_1"}] kit]
    dict set spec cell $cell
    set library [libread::read_liberty $path]
    compare::side $library $path $spec
}

proc run {command} {
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [string trimright "$code\n$output" \n]
}

proc near {value hand} {
    expr {abs(1e3 * $value - $hand) <= 0.5}
}

# ----------------------------------------------------------------------
# hand check at the reference point
# ----------------------------------------------------------------------
# Taken from the table entries of both files at an input slew of
# 0.059 ns and a load of 0.009 pF.
#
# Our Liberty has both on its grid (third slew row, second load column):
#   inv_1 cell_rise 0.0733360, cell_fall 0.0728706 ns
#         rise_transition 0.0683045, fall_transition 0.0595567 ns
#   c2_1  A to Y when B cell_rise 0.1672860 ns, the slower rise
#         B to Y when !A cell_fall 0.1947430 ns, the slower fall
#
# The kit's slews around 0.059 are 0.05855 and 0.08782, so the slew
# fraction is u = 0.00045 / 0.02927 = 0.015374.
#
# sky130_fd_sc_hs__inv_1, loads 0.00894 and 0.01073, v = 0.00006 / 0.00179
# = 0.033520:
#   cell_rise  0.05855: 0.06972 0.07702 -> 0.06972 + v 0.00730 = 0.069965
#              0.08782: 0.08109 0.08833 -> 0.08109 + v 0.00724 = 0.081333
#              0.069965 + u 0.011368 = 0.070140 ns, 70.14 ps
#   cell_fall  0.05855: 0.05099 0.05562 -> 0.05099 + v 0.00463 = 0.051145
#              0.08782: 0.05950 0.06496 -> 0.05950 + v 0.00546 = 0.059683
#              0.051145 + u 0.008538 = 0.051277 ns, 51.28 ps
#
# sky130_fd_sc_hs__maj3_1 wired as a C-element, B tied to X, so X carries
# 0.009 + 0.00487 = 0.01387 pF. Loads 0.01175 and 0.0141, v = 0.00212 /
# 0.00235 = 0.902128:
#   C to X cell_rise when (A&!B)
#              0.05855: 0.15984 0.17105 -> 0.15984 + v 0.01121 = 0.169953
#              0.08782: 0.16850 0.17969 -> 0.16850 + v 0.01119 = 0.178595
#              0.169953 + u 0.008642 = 0.170086 ns, 170.09 ps
#   A to X cell_fall when (B&!C)
#              0.05855: 0.21657 0.22492 -> 0.21657 + v 0.00835 = 0.224103
#              0.08782: 0.22582 0.23416 -> 0.22582 + v 0.00834 = 0.233344
#              0.224103 + u 0.009241 = 0.224245 ns, 224.25 ps
set hand {
    inv_1 {rise 73.336 fall 72.871 rise_transition 68.305 fall_transition 59.557}
    c2_1  {rise 167.286 fall 194.743}
    sky130_fd_sc_hs__inv_1  {rise 70.140 fall 51.277}
    sky130_fd_sc_hs__maj3_1 {rise 170.086 fall 224.245}
}

set ours_library [libread::read_liberty $ours_lib {inv_1 c2_1 c2rn_1}]
set kit_library  [libread::read_liberty $kit_lib {sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__maj3_1}]
set figures {}
dict for {pair spec} $compare::pairs {
    dict set figures [dict get $spec ours cell] [compare::side $ours_library $ours_lib [dict get $spec ours]]
    dict set figures [dict get $spec kit cell] [compare::side $kit_library $kit_lib [dict get $spec kit]]
}

proc against_hand {cell} {
    set result {}
    foreach edge {rise fall} {
        lappend result [near [dict get $::figures $cell $edge delay] [dict get $::hand $cell $edge]]
    }
    return $result
}

test compare-1.1 {the kit's inv_1 rise and fall are within 0.5 ps of the hand figures} -body {
    against_hand sky130_fd_sc_hs__inv_1
} -result {1 1}

test compare-1.2 {the kit's maj3_1 rise and fall are within 0.5 ps of the hand figures} -body {
    set maj [dict get $figures sky130_fd_sc_hs__maj3_1]
    list {*}[against_hand sky130_fd_sc_hs__maj3_1] \
        [lmap edge {rise fall} {dict get $maj $edge related}] \
        [lmap edge {rise fall} {dict get $maj $edge when}] \
        [lmap edge {rise fall} {format %.5f [dict get $maj $edge load]}]
} -result {1 1 {C A} {A&!B B&!C} {0.01387 0.01387}}

test compare-1.3 {our inv_1 and c2_1 are their grid entries to 0.5 ps} -body {
    concat [against_hand inv_1] [against_hand c2_1]
} -result {1 1 1 1}

test compare-1.4 {rise and fall delays are not swapped} -body {
    set result {}
    foreach cell {c2_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__maj3_1} {
        lappend result [near [dict get $figures $cell rise delay] [dict get $hand $cell fall]] \
            [near [dict get $figures $cell fall delay] [dict get $hand $cell rise]]
    }
    return $result
} -result {0 0 0 0 0 0}

# Our inv_1's rise and fall delays are 0.47 ps apart, inside the
# tolerance, so its transitions tell the two edges apart instead.
test compare-1.5 {our inv_1 rise and fall transitions are not swapped} -body {
    set inv [dict get $figures inv_1]
    list [near [dict get $inv rise transition] [dict get $hand inv_1 rise_transition]] \
        [near [dict get $inv fall transition] [dict get $hand inv_1 fall_transition]] \
        [near [dict get $inv rise transition] [dict get $hand inv_1 fall_transition]] \
        [near [dict get $inv fall transition] [dict get $hand inv_1 rise_transition]]
} -result {1 1 0 0}

test compare-1.6 {the committed pages are what the script writes now} -body {
    set folder [file join $scratch 1.6]
    set result [run [list [info nameofexecutable] $script -output $folder]]
    list [lindex [split $result \n] 0] \
        [string equal [slurp $folder/inv_1_timing.rst] [slurp [file join $root doc cells inv_1_timing.rst]]] \
        [string equal [slurp $folder/c2_1_timing.rst] [slurp [file join $root doc cells c2_1_timing.rst]]] \
        [string equal [slurp $folder/c2rn_1_timing.rst] [slurp [file join $root doc cells c2rn_1_timing.rst]]] \
        [string equal [slurp $folder/lat_1_timing.rst] [slurp [file join $root doc cells lat_1_timing.rst]]]
} -result {0 1 1 1 1}

# Our c2_1 at the reference point, on the grid, with its A arcs and the
# scalar energies of B:
#   A rise when B   0.0323821 pJ    B rise   -0.0108364 pJ
#   A fall when !B  0.0447778 pJ    B fall    0.0121064 pJ
#   C V^2 = 0.009 pF x 1.8 V x 1.8 V = 0.02916 pJ
#   0.0323821 + 0.0447778 - 0.0108364 + 0.0121064 + 0.02916 = 0.1075899 pJ
test compare-1.7 {our c2_1 cycle energy is the hand sum to 0.01 fJ} -body {
    set c2 [dict get $figures c2_1]
    set cycle [compare::cycle $ours_library $ours_lib [dict get $compare::pairs c2_1 ours] $c2 whole 1.8]
    list [expr {abs(1e3 * [dict get $cycle energy] - 107.5899) <= 0.01}] [dict get $cycle fed_back]
} -result {1 {}}

# Our c2rn_1 in the same way, RN held high, so that RN's own energy
# (-0.0037668 and 0.0037464 pJ, 0.02 fJ together) stays out:
#   A rise when B&RN   0.0312764 pJ    B rise   -0.0104414 pJ
#   A fall when !B&RN  0.0417245 pJ    B fall    0.0122770 pJ
#   0.0312764 + 0.0417245 - 0.0104414 + 0.0122770 + 0.02916 = 0.1039965 pJ
test compare-1.8 {our c2rn_1 cycle energy is the hand sum to 0.01 fJ, RN left out} -body {
    set c2rn [dict get $figures c2rn_1]
    set cycle [compare::cycle $ours_library $ours_lib [dict get $compare::pairs c2rn_1 ours] $c2rn whole 1.8]
    list [expr {abs(1e3 * [dict get $cycle energy] - 103.9965) <= 0.01}] [dict get $cycle fed_back]
} -result {1 {}}

test compare-1.9 {a held pin that is no input of the cell fails} -body {
    set spec [dict get $compare::pairs c2rn_1 ours]
    dict set spec held {RN SET}
    compare::cycle $ours_library $ours_lib $spec [dict get $figures c2rn_1] whole 1.8
} -returnCodes error -result {c2rn_1 cycle: the held pin SET is no input of c2rn_1}

# ----------------------------------------------------------------------
# slowest arc and the fed-back pin
# ----------------------------------------------------------------------
# The stub's maj3 has B 0.004 pF and C 0.006 pF, and arc tables linear
# over loads 0.009 to 0.019, so a wiring's load fraction is its pin's
# capacitance over 0.01 pF:
#
#   edge  arc               wiring    at B 0.004, C 0.006    swapped
#   rise  A when !B&C       B tied    0.141 + 0.4 x 0.05     0.6: 0.171
#         C when A&!B       B tied    0.131 + 0.4 x 0.05     0.6: 0.161
#         A when B&!C       C tied    0.140 + 0.6 x 0.05     0.4: 0.160
#         B when A&!C       C tied    0.121 + 0.6 x 0.05     0.4: 0.141
#   fall  A when B&!C       B tied    0.202 + 0.4 x 0.04     0.6: 0.226
#         C when !A&B       B tied    0.181 + 0.4 x 0.04     0.6: 0.205
#         A when !B&C       C tied    0.201 + 0.6 x 0.04     0.4: 0.217
#         B when !A&C       C tied    0.171 + 0.6 x 0.04     0.4: 0.187
#
# The slowest are A when B&!C at 0.170 and A when !B&C at 0.225, both
# with C tied, and with the capacitances swapped A when !B&C at 0.171 and
# A when B&!C at 0.226, both with B tied. The arcs of a fed-back pin (B
# rise when !A&C and the like) are 0.30 ns and over, and must never be
# taken.
proc picked {figures edge} {
    set chosen [dict get $figures $edge]
    list [dict get $chosen related] [dict get $chosen when] [dict get $chosen fed_back] \
        [format %.3f [dict get $chosen load]] [format %.3f [dict get $chosen delay]] \
        [format %.3f [dict get $chosen transition]]
}

proc swapped {case args} {
    stub_copy $case {capacitance : 0.004;} {capacitance : 0.0060;} \
        {capacitance : 0.006;} {capacitance : 0.004;} {*}$args
}

test compare-2.1 {the rise takes the slowest arc, with C and its load} -body {
    picked [stub_side $stub stub_maj] rise
} -result {A B&!C C 0.015 0.170 0.102}

test compare-2.2 {the rise takes the slowest arc, with B and its load} -body {
    picked [stub_side [swapped 2.2] stub_maj] rise
} -result {A !B&C B 0.015 0.171 0.100}

test compare-2.3 {the fall takes the slowest arc, with C and its load} -body {
    picked [stub_side $stub stub_maj] fall
} -result {A !B&C C 0.015 0.225 0.084}

test compare-2.4 {the fall takes the slowest arc, with B and its load} -body {
    picked [stub_side [swapped 2.4] stub_maj] fall
} -result {A B&!C B 0.015 0.226 0.086}

# C when A&!B raised by 0.030 ns is 0.181 at B's 0.4, over A's 0.170.
test compare-2.5 {the arc of the other input is taken when it is slowest} -body {
    set path [stub_copy 2.5 {values ("0.131, 0.181", "0.131, 0.181")} {values ("0.161, 0.211", "0.161, 0.211")}]
    picked [stub_side $path stub_maj] rise
} -result {C A&!B B 0.013 0.181 0.095}

test compare-2.6 {the page names the slowest arc of each edge and the others} -body {
    set maj [stub_side $stub stub_maj]
    list [compare::choice $maj rise] [compare::choice $maj fall]
} -result {{The rise is A to X when B&!C (C tied to X) at 170.0 ps, against A to X when !B&C (B tied to X) at 161.0 ps, C to X when A&!B (B tied to X) at 151.0 ps and B to X when A&!C (C tied to X) at 151.0 ps.} {The fall is A to X when !B&C (C tied to X) at 225.0 ps, against A to X when B&!C (B tied to X) at 218.0 ps, C to X when !A&B (B tied to X) at 197.0 ps and B to X when !A&C (C tied to X) at 195.0 ps.}}

proc stub_arc {edge candidate} {
    set spec [dict get $compare::pairs c2_1 kit]
    dict set spec cell stub_maj
    dict set spec $edge [list $candidate]
    set library [libread::read_liberty $::stub]
    compare::side $library $::stub $spec
}

test compare-2.7 {an arc of the fed-back pin fails} -body {
    stub_arc rise {B !A&C B}
} -returnCodes error -result {stub_maj: B to X rise when !A&C: B is fed back, so it has no arc of its own}

test compare-2.8 {a when that does not hold the fed-back pin at the output's level fails} -body {
    stub_arc rise {A B&!C B}
} -returnCodes error -result {stub_maj: A to X rise when B&!C: the when does not hold B at X's level before the rise, so it is no arc with B tied to X}

test compare-2.9 {a fed-back pin without a capacitance fails} -body {
    stub_side [stub_copy 2.9 {capacitance : 0.004;} {}] stub_maj
} -returnCodes error -result {stub_maj: A to X rise when !B&C: the capacitance of pin B is '', not a positive number}

test compare-2.10 {a fed-back pin with a garbled capacitance fails} -body {
    stub_side [stub_copy 2.10 {capacitance : 0.006;} {capacitance : 0.0o6;}] stub_maj
} -returnCodes error -result {stub_maj: A to X rise when B&!C: the capacitance of pin C is '0.0o6', not a positive number}

test compare-2.11 {a fed-back pin missing from the cell fails} -body {
    set library [libread::read_liberty $stub]
    compare::pin_capacitance [libread::named $library cell stub_maj] D here
} -returnCodes error -result {here: no pin D to feed back}

# ----------------------------------------------------------------------
# energy per cycle
# ----------------------------------------------------------------------
# Stub maj3 at 1.8 V, so C V^2 = 3.24 pJ/pF x load. The A energies are
# rise 0.010 + 1.62 x (load - 0.009) and fall 0.030 - 1.62 x (load -
# 0.009), whose sum is 0.040 at every load. A pin's own energy is linear
# from 0.01 to 0.21 ns, so slew s gives the fraction (s - 0.01) / 0.2.
#
# B 0.004, C 0.006:
#   B tied, 0.013 pF:  0.040 + 0.04212                      = 0.08212
#     C at 0.059 (0.245): rise 0.00398, fall 0.00149         = 0.00547
#     B at X's rise 0.090 (0.40): 0.00480
#       and at X's fall 0.078 (0.34): 0.00268                = 0.00748
#     sum 0.09507 pJ
#   C tied, 0.015 pF:  0.040 + 0.0486                       = 0.0886
#     B at 0.059: rise 0.00449, fall 0.00249                 = 0.00698
#     C at X's rise 0.102 (0.46): 0.00484
#       and at X's fall 0.084 (0.37): 0.00174                = 0.00658
#     sum 0.10216 pJ, the larger
#
# B 0.006, C 0.004:
#   B tied, 0.015 pF:  0.0886 + C 0.00547
#     + B at 0.100 (0.45) 0.00490 and at 0.086 (0.38) 0.00276 = 0.10173 pJ
#   C tied, 0.013 pF:  0.08212 + B 0.00698
#     + C at 0.092 (0.41) 0.00464 and at 0.076 (0.33) 0.00166 = 0.09540 pJ
proc stub_cycle {path} {
    set spec [dict get $compare::pairs c2_1 kit]
    dict set spec cell stub_maj
    set library [libread::read_liberty $path]
    set cycle [compare::cycle $library $path $spec [compare::side $library $path $spec] half 1.8]
    set result [list [dict get $cycle fed_back] [format %.2f [expr {1e3 * [dict get $cycle energy]}]]]
    foreach sum [dict get $cycle tried] {
        lappend result [dict get $sum fed_back] [format %.2f [expr {1e3 * [dict get $sum energy]}]]
    }
    return $result
}

test compare-2.12 {the cycle takes the larger wiring, here C tied} -body {
    stub_cycle $stub
} -result {C 102.16 B 95.07 C 102.16}

test compare-2.13 {the cycle takes the larger wiring, here B tied} -body {
    stub_cycle [swapped 2.13]
} -result {B 101.73 B 101.73 C 95.40}

test compare-2.14 {a fed-back pin's energy table just short of the output's transition fails} -body {
    stub_cycle [stub_copy 2.14 "index_1 (\"0.01, 0.21\");\n                    values (\"0.003, 0.007\")" \
        "index_1 (\"0.01, 0.101\");\n                    values (\"0.003, 0.007\")"]
} -returnCodes error -result {stub_maj cycle: C rise rise_power: the reference slew 0.102 lies outside the table's 0.01 to 0.101}

# C's rise energy over 0.01 to 0.103 ns gives 0.003 + 0.004 x 0.092 /
# 0.093 = 0.006957 at 0.102, up from 0.00484, so the C tied sum grows by
# 0.002117 to 0.104277. As the free input of the B tied wiring, C rises
# at 0.059 to 0.003 + 0.004 x 0.049 / 0.093 = 0.005108, up from 0.00398,
# so that sum grows by 0.001128 to 0.096198.
test compare-2.15 {a fed-back pin's energy table just over the output's transition is read} -body {
    stub_cycle [stub_copy 2.15 "index_1 (\"0.01, 0.21\");\n                    values (\"0.003, 0.007\")" \
        "index_1 (\"0.01, 0.103\");\n                    values (\"0.003, 0.007\")"]
} -result {C 104.28 B 96.20 C 104.28}

test compare-2.16 {an input without its own energy fails} -body {
    stub_cycle [stub_copy 2.16 "fall_power (\"pin_energy_2\") \{\n                    index_1 (\"0.01, 0.21\");\n                    values (\"0.002, 0.004\");\n                \}" ""]
} -returnCodes error -result {stub_maj cycle: B fall: 0 internal_power groups hold its fall_power, not one}

test compare-2.17 {a pin energy table over the load fails} -body {
    stub_cycle [stub_copy 2.17 \
        "(\"pin_energy_2\") \{\n        variable_1 : \"input_transition_time\";" \
        "(\"pin_energy_2\") \{\n        variable_1 : \"total_output_net_capacitance\";"]
} -returnCodes error -result {stub_maj cycle: C rise rise_power: the table is not over the input slew alone}

# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------
test compare-3.1 {a reference slew just under a table fails} -body {
    set path [stub_copy 3.1 \
        "index_1 (\"0.01, 0.1\");\n                    index_2 (\"0.001, 0.02\");\n                    values (\"0.050, 0.050\"" \
        "index_1 (\"0.0591, 0.1\");\n                    index_2 (\"0.001, 0.02\");\n                    values (\"0.050, 0.050\""]
    stub_side $path stub_inv
} -returnCodes error -result {stub_inv: A to Y fall cell_fall: the reference slew 0.059 lies outside the table's 0.0591 to 0.1}

test compare-3.2 {a reference load just over a table fails} -body {
    set path [stub_copy 3.2 \
        "index_2 (\"0.001, 0.02\");\n                    values (\"0.064, 0.064\"" \
        "index_2 (\"0.001, 0.0089\");\n                    values (\"0.064, 0.064\""]
    stub_side $path stub_inv
} -returnCodes error -result {stub_inv: A to Y rise rise_transition: the reference load 0.009 lies outside the table's 0.001 to 0.0089}

test compare-3.3 {a missing cell fails in the reader} -body {
    libread::read_liberty $stub {stub_inv nocell_1}
} -returnCodes error -result "$stub has no cell nocell_1"

test compare-3.4 {a cell held twice fails in the reader} -body {
    set path [stub_copy 3.4 {cell ("stub_maj")} {cell ("stub_inv")}]
    libread::read_liberty $path {stub_inv}
} -returnCodes error -result "[file join $scratch 3.4.lib] holds the cell stub_inv 2 times"

test compare-3.5 {a Liberty cut off inside a wanted cell fails in the reader} -body {
    set text [slurp $stub]
    set path [file join $scratch 3.5.lib]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first {when : "(B&!C)";} $text]]
    close $channel
    libread::read_liberty $path {stub_maj}
} -returnCodes error -result "[file join $scratch 3.5.lib] is cut off inside the cell stub_maj"

test compare-3.6 {a missing cell fails in the comparison} -body {
    compare::side [libread::read_liberty $stub] $stub [dict get $compare::pairs inv_1 kit]
} -returnCodes error -result "$stub has no cell sky130_fd_sc_hs__inv_1"

test compare-3.7 {a missing kit cell stops the run, and no page is written} -body {
    set folder [file join $scratch 3.7]
    set result [run [list [info nameofexecutable] $script -kit $stub -output $folder]]
    list $result [glob -nocomplain -directory $folder *]
} -result [list "1\ncompare.tcl: $stub has no cell sky130_fd_sc_hs__inv_1" {}]

test compare-3.8 {a table entry that is no number fails} -body {
    set path [stub_copy 3.8 {values ("0.140, 0.190", "0.140, 0.190")} {values ("0.140, 0.1x90", "0.140, 0.190")}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when B&!C cell_rise values holds '0.1x90', not a number}

test compare-3.9 {a table row one entry short fails} -body {
    set path [stub_copy 3.9 {values ("0.201, 0.241", "0.201, 0.241")} {values ("0.201, 0.241", "0.201")}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X fall when !B&C cell_fall: a row of 1 entries for 2 loads}

test compare-3.10 {an arc without its energy table fails} -body {
    set path [stub_copy 3.10 {related_pin : "A";
                when : "(B&!C) | (!B&C)";} {related_pin : "B";
                when : "(B&!C) | (!B&C)";}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when !B&C: 0 internal_power groups hold its rise_power, not one}

test compare-3.11 {an energy group that does not cover the when fails} -body {
    set path [stub_copy 3.11 {when : "(B&!C) | (!B&C)";} {when : "(B&!C)";}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when !B&C: 0 internal_power groups hold its rise_power, not one}

test compare-3.12 {a when that names no input fails} -body {
    set path [stub_copy 3.12 {when : "(!B&C)";} {when : "(!B&D)";}]
    stub_side $path stub_maj
} -returnCodes error -result {stub_maj: A to X rise when !B&C: when '(!B&D)' names D, which is no input of the cell}

test compare-3.13 {slew thresholds that differ between edges fail} -body {
    set path [stub_copy 3.13 {slew_upper_threshold_pct_fall : 80.0;} {slew_upper_threshold_pct_fall : 70.0;}]
    compare::thresholds [libread::read_liberty $path] $path
} -returnCodes error -result "[file join $scratch 3.13.lib]: slew_upper_threshold_pct_rise and slew_upper_threshold_pct_fall differ"

test compare-3.14 {FLOW_HOME unset and no kit Liberty fails} -body {
    run [list env -u FLOW_HOME [info nameofexecutable] $script -output [file join $scratch 3.14]]
} -result "1\ncompare.tcl: FLOW_HOME is not set and no -kit Liberty was given"

# ----------------------------------------------------------------------
# energy conventions
# ----------------------------------------------------------------------
# Tables flat in slew over loads 0.001 and 0.02 pF, whose rise less fall
# energy grows by the given share of C V^2 at 1.8 V, read at 0.009 pF.
proc convention_figures {share {rise_load 0.009} {fall_load 0.009}} {
    set slews {0.01 0.1}
    set loads {0.001 0.02}
    set step [expr {$share * 0.019 * 1.8 * 1.8}]
    set rise [list $slews $loads [list [list 0.0 $step] [list 0.0 $step]]]
    set fall [list $slews $loads {{0.0 0.0} {0.0 0.0}}]
    dict create rise [dict create energy 0.02 table $rise load $rise_load] \
        fall [dict create energy 0.01 table $fall load $fall_load]
}

proc convention_check {share convention} {
    if {[catch {compare::internal [convention_figures $share] $convention 1.8 stub} result]} {
        return fails
    }
    return passes
}

test compare-4.1 {the kit's convention holds from 0.8 to 1.2 of C V^2} -body {
    lmap share {0.79 0.81 1.19 1.21} {convention_check $share half}
} -result {fails passes passes fails}

test compare-4.2 {the characteriser's convention holds from -0.2 to 0.2 of C V^2} -body {
    lmap share {-0.21 -0.19 0.19 0.21} {convention_check $share whole}
} -result {fails passes passes fails}

test compare-4.3 {the kit's energies move by half of C V^2 at the reference load} -body {
    set energy [compare::internal [convention_figures 1.0] half 1.8 stub]
    list [format %.5f [dict get $energy rise]] [format %.5f [dict get $energy fall]]
} -result {0.00542 0.02458}

test compare-4.4 {the characteriser's energies are kept} -body {
    set energy [compare::internal [convention_figures 0.0] whole 1.8 stub]
    list [format %.5f [dict get $energy rise]] [format %.5f [dict get $energy fall]]
} -result {0.02000 0.01000}

# Half of C V^2 at 0.013 pF is 0.02106 and at 0.015 pF 0.0243, so the
# rise goes to 0.02 - 0.02106 and the fall to 0.01 + 0.0243.
test compare-4.6 {each edge moves by half of C V^2 at its own load} -body {
    set energy [compare::internal [convention_figures 1.0 0.013 0.015] half 1.8 stub]
    list [format %.5f [dict get $energy rise]] [format %.5f [dict get $energy fall]]
} -result {-0.00106 0.03430}

test compare-4.5 {the failure names the growth and the convention} -body {
    compare::internal [convention_figures 0.5] half 1.8 stub
} -returnCodes error -result {stub: rise less fall energy grows by 0.500 C V^2 with the load, where the half convention gives 1.0}

# ----------------------------------------------------------------------
# when conditions
# ----------------------------------------------------------------------
test compare-5.1 {Liberty's forms of and, or and not} -body {
    set levels {A 1 B 0 C 1}
    list [compare::holds "A B" $levels t] [compare::holds "A*C+B" $levels t] \
        [compare::holds "!(A&C)" $levels t] [compare::holds "A^C" $levels t] [compare::holds "" $levels t]
} -result {0 1 0 0 1}

test compare-5.2 {the postfix not is refused} -body {
    compare::holds "A'" {A 1} t
} -returnCodes error -result {t: cannot read ''' in the when 'A''}

test compare-5.3 {a when that never holds fails} -body {
    compare::covers "" "A&!A" {A} t
} -returnCodes error -result {t: the when 'A&!A' never holds}

# ----------------------------------------------------------------------
# latches
# ----------------------------------------------------------------------
set latch_stub [file join $root tests cases compare_lat_1.lib]

proc latch_copy {case args} {
    set text [slurp $::latch_stub]
    foreach {old new} $args {
        set shorter [string map [list $old ""] $text]
        set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
        if {$count != 1} {
            error "latch_copy: '$old' found $count times"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $case.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc latch_side {path {convention whole}} {
    set library [libread::read_liberty $path]
    compare::latch_side $library $path [dict get $compare::latches lat_1 ours] $convention 1.8
}

proc shown {figures} {
    set result {}
    foreach key {data enable setup hold} {
        foreach edge {rise fall} {
            lappend result [format %.2f [expr {1e3 * [dict get $figures $key $edge]}]]
        }
    }
    foreach key {data_cycle enable_cycle} {
        lappend result [format %.2f [expr {1e3 * [dict get $figures $key]}]]
    }
    return $result
}

# The stand-in at 0.059 ns on both pins. The constraint tables run over
# the related slews 0.01 and 0.1 (fraction 0.54444) and the constrained
# slews 0.02 and 0.2 (fraction 0.21667):
#   setup rise  0.040 + 0.010 x 0.54444 + 0.020 x 0.21667 = 0.049778 ns
#   setup fall  0.030 + 0.010 x 0.54444 + 0.020 x 0.21667 = 0.039778 ns
#   hold rise  -0.020 + 0.010 x 0.54444 + 0.010 x 0.21667 = -0.012389 ns
#   hold fall   0.010 + 0.010 x 0.54444 + 0.010 x 0.21667 = 0.017611 ns
# With the axes the wrong way round the setup rise would be 0.053056.
# D cycle at 0.009 pF, the whole of C V^2 (0.02916 pJ) off the rise:
#   0.028 + 0.038 + 0.002 + 0.003 + 0.02916 = 0.10016 pJ
# G cycle: 0.004 + 0.005 = 0.009 pJ
test compare-6.1 {the stand-in lat_1 figures are the hand figures} -body {
    set figures [latch_side $latch_stub]
    list [dict get $figures area] {*}[shown $figures]
} -result {20.0 120.00 130.00 140.00 150.00 49.78 39.78 -12.39 17.61 100.16 9.00}

# The kit's setup of a falling D, between the slews 0.03125 and 0.0625
# on both axes (fraction 0.888), constrained rows first:
#   0.03125: 0.08361 0.07189 -> 0.08361 - 0.888 x 0.01172 = 0.073203
#   0.0625:  0.09240 0.08361 -> 0.09240 - 0.888 x 0.00879 = 0.084594
#   0.073203 + 0.888 x 0.011391 = 0.083319 ns
test compare-6.2 {the kit's dlxtp_1 setup of a falling D is the hand figure} -body {
    set library [libread::read_liberty $kit_lib sky130_fd_sc_hs__dlxtp_1]
    set figures [compare::latch_side $library $kit_lib [dict get $compare::latches lat_1 kit] half 1.8]
    format %.3f [expr {1e3 * [dict get $figures setup fall]}]
} -result 83.319

test compare-6.3 {a latch without its hold group fails} -body {
    latch_side [latch_copy 6.3 {timing_type : "hold_falling";} {timing_type : "hold_rising";}]
} -returnCodes error -result {lat_1: hold of D rise against G falling: 0 timing groups hold its rise_constraint, not one}

test compare-6.4 {a latch with two setup groups fails} -body {
    latch_side [latch_copy 6.4 {timing_type : "hold_falling";} {timing_type : "setup_falling";}]
} -returnCodes error -result {lat_1: setup of D rise against G falling: 2 timing groups hold its rise_constraint, not one}

test compare-6.5 {a constraint table over one pin's slew twice fails} -body {
    latch_side [latch_copy 6.5 {variable_1 : "related_pin_transition";} {variable_1 : "constrained_pin_transition";}]
} -returnCodes error -result {lat_1: setup of D rise against G falling rise_constraint: the table is not over both pins' slews}

test compare-6.6 {a reference slew just under a constraint table fails} -body {
    latch_side [latch_copy 6.6 {index_1 ("0.01, 0.1");
                    index_2 ("0.02, 0.2");
                    values ("0.030, 0.050", "0.040, 0.060");} {index_1 ("0.01, 0.1");
                    index_2 ("0.0591, 0.2");
                    values ("0.030, 0.050", "0.040, 0.060");}]
} -returnCodes error -match glob -result {lat_1: setup of D fall against G falling fall_constraint: *0.059*}

test compare-6.7 {a reference slew at the edge of a constraint table is read} -body {
    set figures [latch_side [latch_copy 6.7 {index_1 ("0.01, 0.1");
                    index_2 ("0.02, 0.2");
                    values ("0.030, 0.050", "0.040, 0.060");} {index_1 ("0.01, 0.1");
                    index_2 ("0.059, 0.2");
                    values ("0.030, 0.050", "0.040, 0.060");}]]
    format %.2f [expr {1e3 * [dict get $figures setup fall]}]
} -result 35.44

test compare-6.8 {a latch without an area fails} -body {
    latch_side [latch_copy 6.8 {area : 20.0;} {area : 0.0;}]
} -returnCodes error -result {lat_1: the area is '0.0', not a positive number}

test compare-6.9 {a D arc with two energy tables of the rise fails} -body {
    latch_side [latch_copy 6.9 {fall_power ("energy_2x2")} {rise_power ("energy_2x2")}]
} -returnCodes error -result {lat_1: D to Q rise internal_power has 2 rise_power groups, not one}

test compare-6.10 {the stand-in's energies fail the kit's convention} -body {
    compare::latch_convention [latch_side $latch_stub] half 1.8 stand-in
} -returnCodes error -match glob -result {stand-in: rise less fall energy grows by *0.000 C V^2 with the load, where the half convention gives 1.0}

test compare-6.11 {the page holds every figure in its table} -body {
    set library [libread::read_liberty $kit_lib sky130_fd_sc_hs__dlxtp_1]
    set kit [compare::latch_side $library $kit_lib [dict get $compare::latches lat_1 kit] half 1.8]
    set text [compare::latch_page lat_1 [latch_side $latch_stub] $kit $latch_stub $kit_lib 1.8 \
        {input 50 output 50 lower 20 upper 80 derate 1}]
    lmap line [split $text \n] {
        if {![regexp {^(setup|hold|D cycle|G cycle|area)} $line]} continue
        lrange $line 0 end-1
    }
} -result {{area um2 20.00} {setup, D rise ps 49.8} {setup, D fall ps 39.8} {hold, D rise ps -12.4} {hold, D fall ps 17.6} {D cycle energy fJ 100.16} {G cycle energy fJ 9.00}}

file delete -force $scratch
cleanupTests
