# ======================================================================
# c2_1.tcl    layout of c2_1, two-input C-element
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin c2_1 9

# ----------------------------------------------------------------------
# NMOS row: stack, keeper, output
# ----------------------------------------------------------------------
set n [draw::strip ndiff 0.135 0.29 {
    {contact VGND}
    {gate B 0.15 0.74}
    {gate A 0.15 0.74}
    {contact X 1.125}
    {gate Y 2.00 0.42}
    {contact VGND}
    {gate X 0.15 0.50}
    {contact Y}
}]

# ----------------------------------------------------------------------
# PMOS row: stack, then keeper and output on a second strip
# ----------------------------------------------------------------------
set p [draw::strip pdiff 0.135 3.09 {
    {contact VPWR}
    {gate B 0.15 1.25}
    {gate A 0.15 1.25}
    {contact X 1.125}
}]
set q [draw::strip pdiff 2.735 3.09 {
    {contact X}
    {gate Y 0.20 0.42}
    {contact VPWR 3.525}
    {gate X 0.15 1.25}
    {contact Y}
}]

lassign [dict get $n 1] b1 b2
lassign [dict get $n 2] a1 a2
lassign [dict get $n 3] xn
lassign [dict get $n 4] k1 k2
lassign [dict get $n 5] gn
lassign [dict get $n 6] o1 o2
lassign [dict get $n 7] yn
lassign [dict get $p 0] vp
lassign [dict get $q 0] xq
lassign [dict get $q 1] j1 j2
lassign [dict get $q 2] vq

# ----------------------------------------------------------------------
# gates
# ----------------------------------------------------------------------
draw::gate $b1 $b2 0.29 3.09
draw::gate $a1 $a2 0.29 3.09
draw::gate $o1 $o2 0.29 3.09
draw::gate $k1 $k2 0.29 0.71
draw::gate $j1 $j2 2.67 3.09
draw::poly $j1 0.84 $j2 2.54

# ----------------------------------------------------------------------
# diffusion contacts
# ----------------------------------------------------------------------
draw::column ndc 0.175 0.35 0.94
draw::column ndc $xn   0.35 0.97
draw::column ndc $gn   0.35 0.65
draw::column ndc $yn   0.35 0.73
draw::column pdc $vp   2.00 3.03
draw::column pdc $xn   1.90 2.995
draw::column pdc $xq   2.73 2.995
draw::column pdc $vq   1.90 3.03
draw::column pdc $yn   1.90 2.995

# rails
draw::li 0.175 0 0.345 1.02
draw::li $gn 0 [expr {$gn + 0.17}] 0.73
draw::li $vp 1.92 [expr {$vp + 0.17}] 3.33
draw::li $vq 1.82 [expr {$vq + 0.17}] 3.33

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------
draw::polycontact 0.24 1.48
draw::poly 0.24 1.315 $b2 1.645
draw::polycontact 0.90 1.48
draw::li 0.635 1.315 0.985 1.645

# ----------------------------------------------------------------------
# state node X: stack, keeper drain, output gate
# ----------------------------------------------------------------------
# The column jogs 0.03 right through the middle to clear input A.
draw::li [expr {$xn + 0.03}] 0.90 [expr {$xn + 0.20}] 1.90
draw::li $xn 0.90 [expr {$xn + 0.20}] 1.05
draw::li $xn 1.78 [expr {$xn + 0.20}] 1.90
draw::li [expr {$xn + 0.03}] 1.415 3.45 1.585
draw::li $xq 1.415 [expr {$xq + 0.17}] 2.65
draw::polycontact 3.615 1.50 x
draw::poly 3.48 1.335 $o1 1.665

# ----------------------------------------------------------------------
# output Y: keeper gates
# ----------------------------------------------------------------------
draw::polycontact [expr {($j1 + $j2) / 2.0}] 1.005 x
draw::li 2.935 0.92 4.165 1.09
draw::li $yn 0.27 4.165 1.09
draw::li $yn 1.82 4.165 3.075

draw::npc {0 1.29 1.09 1.67  2.91 0.82 3.80 1.69}

# ----------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------
draw::pin A input  1 1.21 1.75
draw::pin B input  0 1.21 1.75
draw::pin Y output 8 0.27 3.075

draw::order {A B Y VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
