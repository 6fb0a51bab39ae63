# ======================================================================
# fill_4.tcl    layout of fill_4, rails and N-well only
# ======================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

draw::begin fill_4 4 none
draw::class "CORE SPACER"
draw::order {VPWR VGND}
draw::finish $::env(BUILD)
quit -noprompt
