# ======================================================================
# tap.tcl    layout of tap, N-well and substrate tie
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

# Each tie takes the implant opposite to the row cells' half it sits in;
# the bands at the rails keep the neighbours' implants continuous.
draw::begin tap 1 {
    NSDM {0 -0.19 0.48 0.19  0 2.04 0.48 3.14}
    PSDM {0 0.19 0.48 1.28   0 3.14 0.48 3.52}
}

# ----------------------------------------------------------------------
# substrate tie to VGND
# ----------------------------------------------------------------------
draw::rect psd 0.155 0.32 0.325 1.145
draw::rect psc 0.155 0.44 0.325 1.025
draw::li 0.155 0 0.325 1.105

# ----------------------------------------------------------------------
# N-well tie to VPWR
# ----------------------------------------------------------------------
draw::rect nsd 0.155 2.17 0.325 3.01
draw::rect nsc 0.155 2.29 0.325 2.89
draw::li 0.155 2.21 0.325 3.33

draw::class "CORE WELLTAP"
draw::order {VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
