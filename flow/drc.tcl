# ----------------------------------------------------------------------
# drc.tcl  Router's rule check of the final database
# ----------------------------------------------------------------------

read_db $::env(FLOW_ODB)
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
