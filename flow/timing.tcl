# ----------------------------------------------------------------------------
# timing.tcl: one corner's timing of the routed sequencer
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] load.tcl]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "pulse_width begin"
report_check_types -min_pulse_width -min_period -violators
puts "pulse_width end"

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
