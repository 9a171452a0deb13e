# ----------------------------------------------------------------------------
# extract.tcl: parasitics of the routed sequencer at one RC corner
# ----------------------------------------------------------------------------
read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
