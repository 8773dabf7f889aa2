# Final timing and power at one corner

foreach lib $::env(LULSAR_LIBS) {
  read_liberty $lib
}
read_db $::env(LULSAR_ODB)
set ::clock_tree_built 1
read_sdc $::env(LULSAR_SDC)
read_spef $::env(LULSAR_SPEF)

# Unconstrained or unclocked items, for the log
check_setup -verbose

sta::redirect_file_begin $::env(LULSAR_REPORT)
report_units
if {[info exists ::env(LULSAR_VCD)]} {
  read_vcd -scope $::env(LULSAR_SCOPE) $::env(LULSAR_VCD)
  report_activity_annotation
  report_power -digits 6
} else {
  report_checks -path_delay max -group_path_count 1 -digits 4
  report_checks -path_delay min -group_path_count 1 -digits 4
}
sta::redirect_file_end

puts "wrote $::env(LULSAR_REPORT)"
