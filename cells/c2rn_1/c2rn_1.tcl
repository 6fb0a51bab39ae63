# ======================================================================
# c2rn_1.tcl    layout of c2rn_1, C-element with active-low reset
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin c2rn_1 11

# ----------------------------------------------------------------------
# NMOS row: output, keeper chain, stack with the reset device
# ----------------------------------------------------------------------
# The keeper is pushed 0.055 um right, so that the X contact on the
# output gate clears the first keeper column by 0.21 um. The reset gate
# is pushed right to clear the B contact on its left.
set n [draw::strip ndiff 0.135 0.29 {
    {contact Y}
    {gate X 0.15 0.50}
    {contact VGND}
    {gate Y 0.15 0.42 0.945}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {contact X}
    {gate A 0.15 0.83}
    {gate B 0.15 0.83}
    {gate RN 0.15 0.83 4.435}
    {contact VGND}
}]

# ----------------------------------------------------------------------
# PMOS row: output, keeper chain, three stack fingers, reset device
# ----------------------------------------------------------------------
# The keeper, the third finger and MPR sit on the NMOS row's columns.
# The VPWR strip between the inner fingers takes the slack, so that the
# X strips stay short. Five X-to-VPWR paths share one strip, which
# leaves one X strip at an edge; it is MPR's.
set p [draw::strip pdiff 0.135 3.09 {
    {contact Y}
    {gate X 0.15 1.25}
    {contact VPWR}
    {gate Y 0.15 0.42 0.945}
    {gate Y 0.15 0.42}
    {contact X}
    {gate A 0.15 0.92}
    {gate B 0.15 0.92}
    {contact VPWR 2.47}
    {gate B 0.15 0.92 2.80}
    {gate A 0.15 0.92}
    {contact X}
    {gate A 0.15 0.92 3.595}
    {gate B 0.15 0.92}
    {contact VPWR}
    {gate RN 0.15 0.92 4.435}
    {contact X}
}]

lassign [dict get $n 0]  yn
lassign [dict get $n 1]  o1 o2
lassign [dict get $n 2]  gk
lassign [dict get $n 10] xn
lassign [dict get $n 11] a1 a2
lassign [dict get $n 12] b1 b2
lassign [dict get $n 13] r1 r2
lassign [dict get $n 14] gn
lassign [dict get $p 2]  vo
lassign [dict get $p 5]  x1
lassign [dict get $p 6]  pa1
lassign [dict get $p 7]  pb1
lassign [dict get $p 8]  vm
lassign [dict get $p 9]  pb2
lassign [dict get $p 10] pa2
lassign [dict get $p 11] x2
lassign [dict get $p 14] vp
lassign [dict get $p 16] x3

# ----------------------------------------------------------------------
# gates
# ----------------------------------------------------------------------
# output, first two keeper columns, A, B and RN run through both rows
foreach index {1 3 4 11 12 13} {
    lassign [dict get $n $index] g1 g2
    draw::gate $g1 $g2 0.29 3.09
}

# rest of the NMOS keeper, joined on top
foreach index {5 6 7 8 9} {
    lassign [dict get $n $index] g1 g2
    draw::gate $g1 $g2 0.29 0.71
}
lassign [dict get $n 3] k1
lassign [dict get $n 9] - k2
draw::poly $k1 0.84 $k2 0.99

# inner PMOS fingers, A run below them and B pad between them
foreach x [list $pa1 $pb1 $pb2 $pa2] {
    draw::gate $x [expr {$x + 0.15}] 2.17 3.09
}
draw::poly $pa1 1.20 [expr {$pa1 + 0.15}] 2.12
draw::poly $pa2 1.20 [expr {$pa2 + 0.15}] 2.12
draw::poly $pa1 1.20 $a2 1.35
draw::poly $pb1 1.595 [expr {$pb2 + 0.15}] 2.095

# ----------------------------------------------------------------------
# diffusion contacts
# ----------------------------------------------------------------------
draw::column ndc $yn 0.35 0.73
draw::column ndc $gk 0.35 0.65
draw::column ndc $xn 0.35 0.52 x
draw::column ndc $gn 0.35 0.65
draw::column pdc $yn 1.90 2.995
draw::column pdc $vo 2.73 3.03
draw::column pdc $x1 2.31 2.995
draw::column pdc $vm 2.52 3.03
draw::column pdc $x2 2.31 2.995
draw::column pdc $vp 2.52 3.03
draw::column pdc $x3 2.31 2.995

# rails
draw::li $gk 0 [expr {$gk + 0.17}] 0.73
draw::li $gn 0 [expr {$gn + 0.17}] 0.73
draw::li $vo 2.65 [expr {$vo + 0.17}] 3.33
draw::li $vm 2.44 [expr {$vm + 0.17}] 3.33
draw::li $vp 2.44 [expr {$vp + 0.17}] 3.33

# ----------------------------------------------------------------------
# state node X
# ----------------------------------------------------------------------
# The NMOS X strip runs left over the keeper chain and up to the output
# gate's contact and the first PMOS X strip; a run under the PMOS row
# joins the three PMOS X strips.
draw::li 0.945 0.35 [expr {$xn + 0.17}] 0.52
draw::li 0.945 0.35 1.115 1.50
draw::li 0.515 1.33 [expr {$x1 + 0.17}] 1.50
draw::polycontact 0.60 1.415
draw::li $x1 1.33 [expr {$x1 + 0.17}] 2.31
draw::li $x1 2.10 [expr {$x3 + 0.17}] 2.27

# ----------------------------------------------------------------------
# output Y
# ----------------------------------------------------------------------
# The keeper gates take Y from a contact between the PMOS keeper columns.
draw::li $yn 0.27 [expr {$yn + 0.17}] 3.075
draw::polycontact 1.20 2.35
draw::li $yn 2.265 1.285 2.435

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------
# A on the left of its column, joined to the A run; B from the pad
# between the inner fingers to its column; RN on the right of its column
draw::poly $pa2 1.20 $a2 1.565
draw::polycontact [expr {$a1 + 0.015}] 1.40 x
draw::polycontact [expr {($pb1 + $pb2 + 0.15) / 2.0}] 1.76 x
draw::polycontact [expr {$b1 + 0.135}] 1.76 x
draw::li [expr {($pb1 + $pb2 + 0.15) / 2.0 - 0.165}] 1.675 [expr {$b1 + 0.30}] 1.845
draw::polycontact [expr {$r1 + 0.135}] 1.48

# ----------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------
draw::pin A  input  7 0.69 1.505
draw::pin B  input  8 0.35 1.93
draw::pin RN input  9 0.90 1.93
draw::pin Y  output 0 0.27 3.06

draw::order {A B RN Y VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
