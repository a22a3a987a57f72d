# PRE_CTS_TCL: the clock tree builder leaves the instantiated clock network alone
source [file join [file dirname [info script]] bolift.tcl]

# clock_tree_synthesis ignores dont_touch on nets and then stops on the first dont_touch
# driver that it would buffer (ODB-0370), so every net from the clock port to the receivers
# is named as a net to skip. A skipped root net skips its whole clock. Note that a kit
# buffer on a reduced-swing net would conduct through its PMOS in every low phase.
set skipped [bolift_clock_tree_nets]
puts "bolift: clock tree synthesis skips [llength $skipped] nets: $skipped"
set_cts_config -skip_nets $skipped
