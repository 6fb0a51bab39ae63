# ======================================================================
# inv_1.tcl    layout of inv_1, two sites
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin inv_1 2

# ----------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------
set n [draw::strip ndiff 0.135 0.29 {{contact VGND} {gate A 0.15 0.50} {contact Y}}]
set p [draw::strip pdiff 0.135 3.09 {{contact VPWR} {gate A 0.15 1.25} {contact Y}}]
lassign [dict get $n 1] gate1 gate2
draw::gate $gate1 $gate2 0.29 3.09

# ----------------------------------------------------------------------
# contacts
# ----------------------------------------------------------------------
set source [lindex [dict get $n 0] 0]
set drain  [lindex [dict get $n 2] 0]
draw::column ndc $source 0.35 0.73
draw::column ndc $drain  0.35 0.73
draw::column pdc $source 2.00 3.03
draw::column pdc $drain  1.90 2.995
draw::li $source 0 [expr {$source + 0.17}] 0.81
draw::li $source 1.92 [expr {$source + 0.17}] 3.33

# ----------------------------------------------------------------------
# input
# ----------------------------------------------------------------------
draw::polycontact 0.24 1.48
draw::npc {0 1.29 0.96 1.67}
draw::poly 0.24 1.315 $gate2 1.645

# ----------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------
draw::pin A input  0 1.21 1.75
draw::pin Y output 1 0.27 3.075

draw::order {A Y VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
