# ======================================================================
# lat_1.tcl    layout of lat_1, transparent-high D latch
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin lat_1 10

# ----------------------------------------------------------------------
# output and forward inverters
# ----------------------------------------------------------------------
# The forward gate is pushed right to clear the output gate's contact.
draw::strip pdiff 0.135 3.09 {
    {contact Q}
    {gate store_n 0.15 1.25}
    {contact VPWR}
    {gate store 0.15 0.65 0.945}
    {contact store_n}
}
draw::strip ndiff 0.135 0.29 {
    {contact Q}
    {gate store_n 0.15 0.50}
    {contact VGND}
    {gate store 0.15 0.42 0.945}
    {contact store_n}
}

# ----------------------------------------------------------------------
# transmission gates, keeper and gate inverter
# ----------------------------------------------------------------------
# store is shared by the two transmission gates in both rows. The input
# gate is pushed right so that the store contact on poly clears D, and
# the keeper is pushed right to make room for the G contact beside keep.
draw::strip pdiff 1.85 3.09 {
    {contact D}
    {gate gate_n 0.15 0.65 2.24}
    {contact store}
    {gate G 0.15 0.42}
    {contact keep}
    {gate store_n 0.15 0.42 3.705}
    {contact VPWR}
    {gate G 0.15 0.42 4.25}
    {contact gate_n}
}
draw::strip ndiff 1.85 0.29 {
    {contact D}
    {gate G 0.15 0.65 2.24}
    {contact store}
    {gate gate_n 0.15 0.42}
    {contact keep}
    {gate store_n 0.15 0.42 3.705}
    {contact VGND}
    {gate G 0.15 0.42 4.25}
    {contact gate_n}
}

# ----------------------------------------------------------------------
# gates
# ----------------------------------------------------------------------
foreach x {0.40 0.945 3.705 4.25} {
    draw::gate $x [expr {$x + 0.15}] 0.29 3.09
}

# The enables cross between the two columns. The input column is G
# below and gate_n above, and the sustainer column the reverse. gate_n
# runs in poly from the sustainer's NMOS over store to the input PMOS,
# and G joins the other two halves on met1.
draw::poly 2.24 0.16  2.39 1.335
draw::poly 2.24 2.085 2.39 3.22
draw::poly 2.73 0.16  2.88 2.235
draw::poly 2.73 2.445 2.88 3.22
draw::poly 1.615 2.085 2.88 2.235
draw::poly 1.635 1.185 2.39 1.335
draw::poly 2.73 2.445 3.36 2.595

# ----------------------------------------------------------------------
# diffusion contacts and rails
# ----------------------------------------------------------------------
draw::column ndc 0.175 0.35 0.73
draw::column pdc 0.175 1.90 2.995
draw::column ndc 0.605 0.35 0.65
draw::column pdc 0.605 2.73 3.03
draw::column ndc 1.15  0.35 0.65
draw::column pdc 1.15  2.50 2.995
draw::column ndc 1.89  0.35 0.88
draw::column pdc 1.89  2.50 2.995
draw::column ndc 2.445 0.35 0.88
draw::column pdc 2.445 2.50 2.995
draw::column ndc 2.935 0.35 0.65
draw::column pdc 2.935 2.73 2.995
draw::column ndc 3.91  0.35 0.52
draw::column pdc 3.91  2.86 3.03
draw::column ndc 4.455 0.35 0.65
draw::column pdc 4.455 2.73 2.995

draw::li 0.605 0    0.775 0.73
draw::li 0.605 2.65 0.775 3.33
draw::li 3.91  0    4.08  0.60
draw::li 3.91  2.78 4.08  3.33

# ----------------------------------------------------------------------
# output Q and store_n
# ----------------------------------------------------------------------
draw::li 0.175 0.27 0.345 3.075
draw::li 1.15  0.27 1.32  3.075
draw::polycontact 0.60 1.30
draw::li 0.515 1.215 1.32 1.385

# ----------------------------------------------------------------------
# store
# ----------------------------------------------------------------------
# One li column joins both rows, and a poly run under D and store_n
# reaches the forward gate.
draw::li 2.445 0.27 2.615 3.075
draw::polycontact 2.315 1.71
draw::li 2.23 1.545 2.615 1.875
draw::poly 0.945 1.635 2.315 1.785

# ----------------------------------------------------------------------
# D, keep and gate_n columns
# ----------------------------------------------------------------------
draw::li 1.89  0.27 2.06  3.075
draw::li 2.935 0.27 3.105 3.075
draw::li 4.455 0.27 4.625 3.075

# ----------------------------------------------------------------------
# enables and store_n to the keeper
# ----------------------------------------------------------------------
# G, store_n and gate_n cross the transmission gates on met1 straps at
# y 1.26, 1.73 and 2.16.
draw::polycontact 1.635 1.26
draw::polycontact 3.36 2.35
draw::li 3.275 1.175 3.445 2.56
draw::polycontact 4.20 1.10
draw::strap 1.26 {1.635 3.36 4.08}

draw::polycontact 3.74 1.73
draw::strap 1.73 {1.235 3.74}

draw::polycontact 1.615 2.16
draw::strap 2.16 {1.615 4.54}

# ----------------------------------------------------------------------
# probe label and pins
# ----------------------------------------------------------------------
draw::name store locali 2.53 0.50

# D reaches track 4 in both rows, because the G strap blocks the
# crossing at y 0.925 for a via.
draw::li 1.89 0.27 2.245 1.10
draw::li 1.89 2.42 2.245 3.075
draw::pin D input   4 0.27 1.10
draw::pin G input   8 0.77 2.61
draw::pin Q output  0 0.27 3.06

draw::order {D G Q VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
