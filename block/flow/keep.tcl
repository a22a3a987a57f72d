# PRE_FLOORPLAN_TCL: keep the resizer off the bolift cells and their clock nets
source [file join [file dirname [info script]] bolift.tcl]

# Supplies go on before dont_touch, because global_connect skips a dont_touch
# instance (ODB-0383) and the platform's connections come only with the grid.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [bolift_cells]
set_dont_touch [get_nets [bolift_clock_nets]]
