# ======================================================================
# fill_8.tcl    layout of fill_8, rails and N-well only
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin fill_8 8 none
draw::class "CORE SPACER"
draw::order {VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
