# ----------------------------------------------------------------------------
# power.tcl: power of the routed sequencer from simulated activity
# ----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

puts "activity begin"
report_activity_annotation
puts "activity end"
report_power -digits 6
