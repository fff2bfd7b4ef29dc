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
set opening ""
set closing ""
foreach pin [get_pins stage*/CLK] {
  set rise [get_property $pin arrival_max_rise]
  set fall [get_property $pin arrival_max_fall]
  lappend opening $rise
  lappend closing $fall
}
set widths ""
foreach rise $opening fall $closing {
  lappend widths [expr {$fall - $rise}]
}
puts "pulse_width_ns [format %.3f [lindex [lsort -real $widths] 0]]"
set opening [lsort -real $opening]
set closing [lsort -real $closing]
puts "pulse_opening_skew_ns [format %.3f [expr {[lindex $opening end] - [lindex $opening 0]}]]"
puts "pulse_closing_skew_ns [format %.3f [expr {[lindex $closing end] - [lindex $closing 0]}]]"

report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay min -through [get_pins stage*/D] -format full_clock_expanded -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3

if { [info exists ::env(SDF)] } {
  write_sdf -no_timestamp -include_typ -digits 4 $::env(SDF)
}
