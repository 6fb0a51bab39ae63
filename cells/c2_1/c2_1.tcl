# ======================================================================
# c2_1.tcl    layout of c2_1, two-input C-element
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin c2_1 10

# ----------------------------------------------------------------------
# NMOS row: keeper chain, stack, output
# ----------------------------------------------------------------------
# The output gate is pushed right, so that its poly contact clears the
# VGND strip's wider diffusion by 0.19 um (licon.14) low enough to pass
# under the B and A contacts.
set n [draw::strip ndiff 0.135 0.29 {
    {contact VGND}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {contact X}
    {gate A 0.15 0.83}
    {gate B 0.15 0.83}
    {contact VGND}
    {gate X 0.15 0.50 4.09}
    {contact Y 4.455}
}]

# ----------------------------------------------------------------------
# PMOS row: keeper chain, three stack fingers, output
# ----------------------------------------------------------------------
# The first X strip is pushed right to keep the A run 0.21 um from the
# Y poly contact. MPA3 is pushed onto the N row's A column, and the last
# VPWR strip clears the B pin.
set p [draw::strip pdiff 0.135 3.09 {
    {contact VPWR}
    {gate Y 0.15 0.42}
    {gate Y 0.15 0.42}
    {contact X 1.075}
    {gate A 0.15 0.92}
    {gate B 0.15 0.92}
    {contact VPWR}
    {gate B 0.15 0.92}
    {gate A 0.15 0.92}
    {contact X}
    {gate A 0.15 0.92 3.05}
    {gate B 0.15 0.92}
    {contact VPWR 3.865}
    {gate X 0.15 1.25}
    {contact Y 4.455}
}]

lassign [dict get $n 0]  gk
lassign [dict get $n 8]  xn
lassign [dict get $n 9]  a1 a2
lassign [dict get $n 10] b1 b2
lassign [dict get $n 11] gn
lassign [dict get $n 12] o1 o2
lassign [dict get $n 13] yn
lassign [dict get $p 0]  vk
lassign [dict get $p 3]  x1
lassign [dict get $p 4]  pa1
lassign [dict get $p 5]  pb1
lassign [dict get $p 6]  vm
lassign [dict get $p 7]  pb2
lassign [dict get $p 8]  pa2
lassign [dict get $p 9]  x2
lassign [dict get $p 12] vp

# ----------------------------------------------------------------------
# gates
# ----------------------------------------------------------------------
# keeper: two full columns shared by both chains, the rest joined on top
foreach index {1 2} {
    lassign [dict get $n $index] g1 g2
    draw::gate $g1 $g2 0.29 3.09
}
foreach index {3 4 5 6 7} {
    lassign [dict get $n $index] g1 g2
    draw::gate $g1 $g2 0.29 0.71
}
draw::poly 0.40 0.84 [lindex [dict get $n 7] 1] 0.99

# stack and output columns
draw::gate $a1 $a2 0.29 3.09
draw::gate $b1 $b2 0.29 3.09
draw::gate $o1 $o2 0.29 3.09

# inner PMOS fingers, A run below them and B pad between them
foreach x [list $pa1 $pb1 $pb2 $pa2] {
    draw::gate $x [expr {$x + 0.15}] 2.17 3.09
}
draw::poly $pa1 1.20 [expr {$pa1 + 0.15}] 2.12
draw::poly $pa2 1.20 [expr {$pa2 + 0.15}] 2.12
draw::poly $pa1 1.20 $a2 1.35
draw::poly $pb1 1.56 [expr {$pb2 + 0.15}] 2.095

# ----------------------------------------------------------------------
# diffusion contacts
# ----------------------------------------------------------------------
# Contacts under the Y and X runs hold one cut, with li beside it.
draw::column ndc $gk 0.35 0.65
draw::column ndc $xn 0.35 0.52 x
draw::column ndc $gn 0.35 0.52 x
draw::column ndc $yn 0.35 0.73
draw::column pdc $vk 2.73 3.03
draw::column pdc $x1 2.31 2.995
draw::column pdc $vm 2.52 3.03
draw::column pdc $x2 2.31 2.995
draw::column pdc $vp 1.90 3.03
draw::column pdc $yn 1.90 2.995

# rails; each keeper chain has its own rail contact
draw::li $gk 0 [expr {$gk + 0.17}] 0.73
draw::li [expr {$gn - 0.08}] 0 [expr {$gn + 0.25}] 0.52
draw::li $vk 2.65 [expr {$vk + 0.17}] 3.33
draw::li $vm 2.44 [expr {$vm + 0.17}] 3.33
draw::li $vp 1.82 [expr {$vp + 0.17}] 3.33

# ----------------------------------------------------------------------
# state node X
# ----------------------------------------------------------------------
# The N strip's X runs left over the keeper chain and up the left side,
# where the X run above Y's run takes it to the P strips and the output
# gate. Y's run enters between them from the right.
draw::li 0.515 0.35 [expr {$xn + 0.17}] 0.52
draw::li 0.515 0.35 0.685 1.51
draw::li 0.515 1.34 1.365 1.51
draw::li 1.195 1.08 1.365 1.51
draw::li $x1 1.34 [expr {$x1 + 0.17}] 2.31
draw::li 1.195 1.08 4.25 1.25
draw::li $x1 2.10 [expr {$x2 + 0.17}] 2.27
draw::polycontact [expr {$o1 + 0.075}] 1.195

# ----------------------------------------------------------------------
# output Y
# ----------------------------------------------------------------------
draw::polycontact 0.94 1.005
draw::li 0.855 0.69 4.645 0.86
draw::li $yn 0.27 4.645 3.075

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------
# B from the pad between the inner fingers to the B column; A on its column
draw::polycontact [expr {($pb1 + $pb2 + 0.15) / 2.0}] 1.725
draw::li [expr {($pb1 + $pb2 + 0.15) / 2.0 - 0.085}] 1.42 3.71 1.59
draw::polycontact [expr {$b1 + 0.135}] 1.505 x
draw::polycontact [expr {$a2 - 0.135}] 1.845 x

# ----------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------
draw::pin A input  6 1.76 2.86
draw::pin B input  7 1.42 2.86
draw::pin Y output 9 0.27 3.06

draw::order {A B Y VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
