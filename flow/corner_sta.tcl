# Routed sequencer at one corner, with a 5% derate
foreach name {STA_LIBERTY STA_ODB STA_SDC STA_PARASITICS STA_SLACK_REPORT STA_PATH_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner_sta: $name is not set"
    exit 1
  }
}

set status [catch {
  foreach liberty $::env(STA_LIBERTY) {
    read_liberty $liberty
  }
  read_db $::env(STA_ODB)
  read_sdc $::env(STA_SDC)
  set_propagated_clock [all_clocks]

  read_spef $::env(STA_PARASITICS)

  # slacks in ns
  set_cmd_units -time ns

  # derates
  set_timing_derate -early -cell_delay 0.95
  set_timing_derate -late -cell_delay 1.05
  set_timing_derate -early -net_delay 0.95
  set_timing_derate -late -net_delay 1.05

  # worst slacks
  sta::redirect_file_begin $::env(STA_SLACK_REPORT)
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  sta::redirect_file_end

  # paths and checks for the record
  sta::redirect_file_begin $::env(STA_PATH_REPORT)
  report_parasitic_annotation
  check_setup -verbose
  report_checks -path_delay max -fields {slew cap input_pins} -digits 3
  report_checks -path_delay min -fields {slew cap input_pins} -digits 3
  sta::redirect_file_end
} message]

if {$status} {
  puts stderr "corner_sta: $message"
  exit 1
}
exit 0
