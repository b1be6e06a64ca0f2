# ---------------------------------------------------------------------------
# sta.tcl
# Routed tap decoder timing at one corner
# ---------------------------------------------------------------------------

# Each corner is timed in its own session, with only its own Liberty loaded
set corner $::env(STA_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -violators

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
