# ----------------------------------------------------------------------------
# load.tcl: routed sequencer with one Liberty corner and its parasitics
# ----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
