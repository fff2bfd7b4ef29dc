# A dont_touch instance is skipped by global_connect, so the rails are joined first with the platform's patterns.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# remove_buffers deletes every cell whose function is a buffer, the hold cells among them
foreach inst [get_cells *] {
  set master [get_property $inst ref_name]
  if { [string match sg13g2_dlygate* $master] || [string match ve_sehpl_* $master] } {
    set_dont_touch $inst
    set pins [get_pins -of_objects $inst]
  } elseif { [string match ve_pulsegen_* $master] } {
    set pins [get_pins -of_objects $inst -filter "direction == output"]
  } else {
    continue
  }
  foreach pin $pins {
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" } {
      set_dont_touch $net
    }
  }
}
