# ======================================================================
# mutex_1.tcl    layout of mutex_1, two-way mutual-exclusion element
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin mutex_1 17

# Half 1 is drawn on the left and painted again mirrored on the right as
# half 2. Only the two met1 bars that cross the centre line differ.
draw::twin {

    # ------------------------------------------------------------------
    # output and driver inverters
    # ------------------------------------------------------------------
    # The driver gate is pushed right to clear the output gate's contact.
    draw::strip pdiff 0.135 3.09 {
        {contact G1}
        {gate drive1 0.15 1.25}
        {contact VPWR}
        {gate filter1 0.15 0.42 0.945}
        {contact drive1}
    }
    draw::strip ndiff 0.135 0.29 {
        {contact G1}
        {gate drive1 0.15 0.50}
        {contact VGND}
        {gate filter1 0.15 0.42 0.945}
        {contact drive1}
    }

    # ------------------------------------------------------------------
    # filter
    # ------------------------------------------------------------------
    draw::strip pdiff 1.68 3.09 {
        {contact filter1}
        {gate latch1 0.15 0.84}
        {contact latch2}
    }
    draw::strip ndiff 1.68 0.29 {
        {contact filter1}
        {gate latch1 0.15 0.42}
        {contact VGND}
    }

    # ------------------------------------------------------------------
    # latch
    # ------------------------------------------------------------------
    # Each PMOS has its own latch1 drain, so that latch1 lies left of the
    # request gate in both rows and R1 leaves to the right. The VPWR
    # strip is pushed right to make room for the R1 contact.
    draw::strip pdiff 2.63 3.09 {
        {contact latch1}
        {gate R1 0.15 0.65}
        {contact VPWR 3.30}
        {gate latch2 0.15 0.65}
        {contact latch1}
    }
    draw::strip ndiff 2.63 0.29 {
        {contact latch1}
        {gate R1 0.15 0.65}
        {gate latch2 0.15 0.65 3.525}
        {contact VGND}
    }

    # ------------------------------------------------------------------
    # gates
    # ------------------------------------------------------------------
    foreach x {0.40 0.945 1.945 2.895 3.525} {
        draw::gate $x [expr {$x + 0.15}] 0.29 3.09
    }

    # ------------------------------------------------------------------
    # diffusion contacts and rails
    # ------------------------------------------------------------------
    draw::column ndc 0.175 0.35 0.73
    draw::column pdc 0.175 1.90 2.995
    draw::column ndc 0.605 0.35 0.65
    draw::column pdc 0.605 2.73 3.03
    draw::column ndc 1.15  0.35 0.65
    draw::column pdc 1.15  2.73 2.995
    draw::column ndc 1.72  0.35 0.65
    draw::column pdc 1.72  2.31 2.995
    draw::column ndc 2.15  0.35 0.65
    draw::column pdc 2.15  2.31 2.995
    draw::column ndc 2.67  0.35 0.88
    draw::column pdc 2.67  2.50 2.995
    draw::column pdc 3.30  2.50 3.03
    draw::column ndc 3.73  0.35 0.88
    draw::column pdc 3.73  2.50 2.995

    draw::li 0.605 0    0.775 0.73
    draw::li 0.605 2.65 0.775 3.33
    draw::li 2.15  0    2.32  0.73
    draw::li 3.30  2.42 3.47  3.33
    draw::li 3.73  0    3.90  0.96

    # ------------------------------------------------------------------
    # output G1 and drive1
    # ------------------------------------------------------------------
    draw::li 0.175 0.27 0.345 3.075
    draw::li 1.15  0.27 1.32  3.075
    draw::polycontact 0.60 1.30
    draw::li 0.515 1.215 1.32 1.385

    # ------------------------------------------------------------------
    # filter1
    # ------------------------------------------------------------------
    # The driver gate is reached by a poly run under drive1.
    draw::li 1.72 0.27 1.89 3.075
    draw::rect pc       1.50 1.615 1.67 1.785
    draw::poly          1.45 1.535 1.72 1.865
    draw::poly          0.945 1.625 1.45 1.775
    draw::li            1.50 1.535 1.89 1.865

    # ------------------------------------------------------------------
    # latch1
    # ------------------------------------------------------------------
    # The filter gate's contact sits low, under the latch2 stub, and
    # joins the latch1 column. The two PMOS drains meet on met1.
    draw::li   2.67 0.27 2.84 3.075
    draw::rect pc    2.14 0.90 2.31 1.07
    draw::poly       1.945 0.82 2.36 1.15
    draw::li         2.06 0.90 2.84 1.07
    draw::rect mcon   2.67 2.615 2.84 2.785
    draw::rect mcon   3.73 2.615 3.90 2.785
    draw::rect metal1 2.61 2.585 3.96 2.815

    # ------------------------------------------------------------------
    # request R1
    # ------------------------------------------------------------------
    draw::rect pc    3.095 1.865 3.265 2.035
    draw::poly       2.895 1.785 3.315 2.115
    draw::li         3.095 1.785 3.265 2.115

    # ------------------------------------------------------------------
    # landings of the crossing bars
    # ------------------------------------------------------------------
    # Every stub spans both bars, so that the li stays an exact mirror.
    draw::li 2.15 1.71 2.32 3.075
    draw::rect pc    3.515 1.21 3.685 1.38
    draw::poly       3.465 1.13 3.735 1.46
    draw::li         3.515 1.13 3.685 2.25
}

# ----------------------------------------------------------------------
# bars across the centre line
# ----------------------------------------------------------------------
# A cross-coupled pair cannot be an exact mirror: each latch output must
# cross the centre line to the other half's gates and filter source.
# Both bars are met1 of one shape over the same vertical stubs, latch1's
# at y 1.795 and latch2's at y 2.165, and both lie wholly over the N-well
# so that they see the same plate below.
set width [expr {17 * 0.48}]
draw::strap 1.795 [list 2.755 [expr {$width - 3.60}] [expr {$width - 2.235}]]
draw::strap 2.165 [list 2.235 3.60 [expr {$width - 2.755}]]

# ----------------------------------------------------------------------
# probe labels and pins
# ----------------------------------------------------------------------
draw::name latch1 locali 2.755 0.50
draw::name latch2 locali [expr {$width - 2.755}] 0.50

draw::pin R1 input   6 0.35 2.25
draw::pin R2 input  10 0.35 2.25
draw::pin G1 output  0 0.27 3.06
draw::pin G2 output 16 0.27 3.06

draw::order {R1 R2 G1 G2 VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
