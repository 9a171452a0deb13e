# ----------------------------------------------------------------------------
# power.tcl: power of the routed sequencer from simulated activity
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] load.tcl]
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

puts "activity begin"
report_activity_annotation
puts "activity end"
report_power -digits 6
