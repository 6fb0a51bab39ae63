# ======================================================================
# fill_2.tcl    layout of fill_2, rails and N-well only
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin fill_2 2 none
draw::class "CORE SPACER"
draw::order {VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
