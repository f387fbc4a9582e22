# Checks the final database again, fill cells included, because the router's report predates them.
read_db $::env(FLOW_ODB)
set_thread_count $::env(FLOW_CORES)
drt::check_drc -output_file $::env(FLOW_DRC)
