# ======================================================================
# fill_1.tcl    layout of fill_1, rails and N-well only
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin fill_1 1 none
draw::class "CORE SPACER"
draw::order {VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
