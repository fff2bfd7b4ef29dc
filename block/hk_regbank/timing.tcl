foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design hk_regbank
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# worst slacks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# chain hold
set worst ""
foreach pin [get_pins stage*/D] {
  set slack [get_property $pin slack_min]
  if { $worst == "" || $slack < $worst } {
    set worst $slack
  }
}
puts "chain_hold_slack_ns [format %.3f $worst]"

# pulse arrival at the latches
# pulse_rise opens at the start of the CK period and pulse_fall half a period later, so the least arrival of a
# CLK edge at a latch is that of pulse_rise and the greatest that of pulse_fall.
set half [expr {[get_property [get_clocks CK] period] / 2}]
set widths ""
foreach order {min max} {
  set opening ""
  set closing ""
  foreach pin [get_pins stage*/CLK] {
    set rise [get_property $pin arrival_${order}_rise]
    set fall [get_property $pin arrival_${order}_fall]
    lappend opening $rise
    lappend closing $fall
    lappend widths [expr {$fall - $rise}]
  }
  lappend opening_skews [expr {[lindex [lsort -real $opening] end] - [lindex [lsort -real $opening] 0]}]
  lappend closing_skews [expr {[lindex [lsort -real $closing] end] - [lindex [lsort -real $closing] 0]}]
}
foreach pin [get_pins stage*/CLK] {
  if { [get_property $pin arrival_max_rise] - [get_property $pin arrival_min_rise] < $half / 2 } {
    puts "Error: one pulse clock reaches [get_full_name $pin], where pulse_rise and pulse_fall are both expected"
  }
}
puts "pulse_width_ns [format %.3f [lindex [lsort -real $widths] 0]]"
puts "pulse_opening_skew_ns [format %.3f [lindex [lsort -real $opening_skews] end]]"
puts "pulse_closing_skew_ns [format %.3f [lindex [lsort -real $closing_skews] end]]"

# least pulse at each latch against its min_pulse_width
report_check_types -min_pulse_width -digits 3

report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay min -through [get_pins stage*/D] -format full_clock_expanded -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3

if { [info exists ::env(SDF)] } {
  write_sdf -no_timestamp -include_typ -digits 4 $::env(SDF)

  # each pulse generator's arcs with their senses, which the SDF does not name
  set arcs [open $::env(PULSE_ARCS) w]
  foreach instance [get_cells -filter "ref_name =~ ve_pulsegen_*"] {
    set name [get_full_name $instance]
    foreach output {CLK CLKB} {
      foreach edge [get_timing_edges -from [get_pins $name/CK] -to [get_pins $name/$output]] {
        puts $arcs "$name $output [get_property $edge sense] [format %.4f [get_property $edge delay_max_rise]] [format %.4f [get_property $edge delay_max_fall]]"
      }
    }
  }
  close $arcs
}
