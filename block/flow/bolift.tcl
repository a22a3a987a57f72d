# bolift cells and the clock nets around their drivers, shared by the flow hooks

proc bolift_cells {} {
  return [get_cells -filter "ref_name =~ bo_*"]
}

proc bolift_net_names { pins } {
  set names {}
  foreach net [get_nets -of_objects $pins] {
    lappend names [get_full_name $net]
  }
  return [lsort -unique $names]
}

# every net that reaches a clock pin of a bolift receiver, reduced swing or not
proc bolift_clock_nets {} {
  set pins [get_pins -of_objects [bolift_cells] -filter "is_register_clock == 1"]
  if { [llength $pins] == 0 } {
    error "bolift: no clock pin of a bolift receiver in the design"
  }
  return [bolift_net_names $pins]
}

# the clock nets and the nets into their drivers, where a clock tree would end
proc bolift_clock_tree_nets {} {
  set nets [bolift_clock_nets]
  set outputs [get_pins -of_objects [get_nets $nets] -filter "direction == output"]
  set inputs [get_pins -of_objects [get_cells -of_objects $outputs] -filter "direction == input"]
  return [lsort -unique [concat $nets [bolift_net_names $inputs]]]
}
