# Slack of the routed engine at both corners
foreach name {RESULTS_DIR SLOW_LIB FAST_LIB RCX_RULES SPEF_DIR SLOW_RC FAST_RC} {
  if {![info exists ::env($name)]} {
    puts "slack: $name is not set"
    exit 1
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

# Extract once and scale for each corner
# adjust_rc scales from the extracted values, not from the previous call's, so each corner takes its own factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
foreach corner {slow fast} {
  set factor $::env([string toupper $corner]_RC)
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $::env(SPEF_DIR)/$corner.spef
}
read_spef -corner slow $::env(SPEF_DIR)/slow.spef
read_spef -corner fast $::env(SPEF_DIR)/fast.spef

# Report the worst paths and slacks
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $corner
}
check_setup -verbose
foreach corner {slow fast} {
  puts "slack: setup $corner [format %.4f [worst_slack -max -corner $corner]]"
  puts "slack: hold $corner [format %.4f [worst_slack -min -corner $corner]]"
}
exit 0
