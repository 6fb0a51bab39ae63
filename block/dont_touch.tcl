# ======================================================================
# dont_touch.tcl    supply pins connected, then the netlist held
# ======================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    tech template.tcl]

# signal nets
set_dont_touch [get_nets *]

# supply pins
# global_connect skips dont_touch instances (ODB-0383), so the cells'
# supply pins are connected first. The rules are cleared again because
# the platform's pdn.tcl adds its own.
set power  [template::get rails power]
set ground [template::get rails ground]
add_global_connection -net $power  -inst_pattern {.*} -pin_pattern "^$power\$"  -power
add_global_connection -net $ground -inst_pattern {.*} -pin_pattern "^$ground\$" -ground
global_connect
clear_global_connect

# instances
set_dont_touch [get_cells *]
puts "dont_touch: [llength [get_cells *]] instances, [llength [get_nets *]] nets"
