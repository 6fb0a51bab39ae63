# ======================================================================
# make_copies.tcl    probe and lifted copies of the extracted c2rn_1
# ======================================================================

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root benches keeper.tcl]

set subckt [keeper::read_subckt [file join $root build extracted c2rn_1.spice] c2rn_1]
file mkdir [file join $root build review]
set channel [open [file join $root build review c2rn_1_copies.spice] w]
puts -nonewline $channel [keeper::copies $subckt c2rn_1 X Y]
close $channel
