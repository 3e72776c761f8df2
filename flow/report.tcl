# worst slack of the routed trim_search with one corner's Liberty loaded
set ::clock_tree_built 1
read_db $::env(MARIS_ODB)
read_liberty $::env(MARIS_LIB)
read_sdc $::env(MARIS_SDC)
read_spef $::env(MARIS_SPEF)
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "antenna violations [check_antennas]"
