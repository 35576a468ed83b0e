# Routed timing at one corner

proc report_line { name value } {
  puts "flow_report: $name = $value"
}

proc violated_count { text } {
  return [regexp -all -line {\(VIOLATED\)\s*$} $text]
}

# Load the routed design at one corner
read_liberty $::env(FLOW_CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_line corner $::env(FLOW_CORNER)

# Count drivers that the extraction missed
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated] } {
  error "no parasitic annotation summary"
}
report_line unannotated_drivers $unannotated

# Take the worst setup and hold path to every output
proc worst_paths { delay } {
  set count 0
  set worst 1e30
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
    incr count
    set worst [expr {min($worst, [get_property $path slack])}]
  }
  return [list $count $worst]
}
lassign [worst_paths max] setup_ends setup_slack
lassign [worst_paths min] hold_ends hold_slack
report_line setup_endpoints $setup_ends
report_line hold_endpoints $hold_ends
report_line setup_slack_ns [format %.4f $setup_slack]
report_line hold_slack_ns [format %.4f $hold_slack]
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# Count electrical rule violations
# The fanout count of OpenSTA's own Tcl crashes this build, so each section is read from the report
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout
set checks [sta::redirect_string_end]
puts $checks
foreach section {{max slew} {max capacitance} {max fanout}} {
  if { [string first $section $checks] < 0 } {
    error "no $section section in report_check_types"
  }
}
report_line electrical_violations [violated_count $checks]

# Check antennas and routing rules on the final layout
if { $::env(FLOW_CORNER) == "slow" } {
  report_line antenna_nets [check_antennas]
  drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
  report_line drc_report $::env(FLOW_DRC_REPORT)
}
report_line end 1
