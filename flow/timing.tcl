# one corner a session, so that no clock latency mixes corners
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

array set liberty [list \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty $liberty($corner)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
check_setup -verbose

# worst setup slack, where a latch input that borrows counts its margin to the closing edge
proc text_of_path_end { end } {
  sta::redirect_string_begin
  sta::report_path_end $end
  return [sta::redirect_string_end]
}

set setup_slack {}
foreach end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  set slack [sta::time_sta_ui [$end slack]]
  if { [$end is_latch_check] } {
    set text [text_of_path_end $end]
    if { [regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
         && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> actual] } {
      set slack [expr { min($slack + $most - $actual, $most - $actual) }]
    }
  }
  lappend setup_slack $slack
}

set hold_slack {}
foreach end [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1] {
  lappend hold_slack [sta::time_sta_ui [$end slack]]
}

sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [sta::redirect_string_end]
puts $electrical

puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}$setup_slack]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}$hold_slack]]"
puts "setup_endpoints = [llength $setup_slack]"
puts "hold_endpoints = [llength $hold_slack]"
puts "electrical_violations = [regexp -all {VIOLATED} $electrical]"
puts "antenna_violations = [check_antennas]"
