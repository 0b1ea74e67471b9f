# Slack at each corner after the final report

# Write beside the finish report, in its section format
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set corner_file [open $corner_report w]
close $corner_file

proc corner_section { filename title } {
  set section_file [open $filename a]
  puts $section_file "\n=========================================================================="
  puts $section_file $title
  puts $section_file "--------------------------------------------------------------------------"
  close $section_file
}

foreach corner $::env(CORNERS) {
  # Record the corner's worst slack as OpenSTA holds it
  corner_section $corner_report "finish $corner worst slack"
  set section_file [open $corner_report a]
  puts $section_file "worst slack max [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $section_file "worst slack min [format %.4f [sta::worst_slack -min -scene $corner]]"
  close $section_file

  # Report one path per group at this corner alone
  foreach path_delay {min max} {
    corner_section $corner_report "finish $corner report_checks -path_delay $path_delay"
    report_checks -path_delay $path_delay -scenes $corner -fields {slew cap input net fanout} \
      -format full_clock_expanded >> $corner_report
  }
}

# List every constraint gap, unconstrained endpoints among them
corner_section $corner_report "finish check_setup"
check_setup -verbose >> $corner_report
set section_file [open $corner_report a]
puts $section_file "check_setup done"
close $section_file
