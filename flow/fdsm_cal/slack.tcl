# Slack of the routed engine at both corners
foreach name {RESULTS_DIR SLOW_LIB FAST_LIB RCX_RULES KIT_MAX_RULES KIT_MIN_RULES SPEF_DIR SLOW_RC FAST_RC} {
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

# Extract with the kit's own max and min rules
# These run ahead of adjust_rc so that no scale factor is left on them.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KIT_MAX_RULES)
write_spef $::env(SPEF_DIR)/kit_slow.spef
extract_parasitics -ext_model_file $::env(KIT_MIN_RULES)
write_spef $::env(SPEF_DIR)/kit_fast.spef

# Extract with the flow's rules once and scale for each corner
# adjust_rc scales from the extracted values, not from the previous call's, so each corner takes its own factor.
extract_parasitics -ext_model_file $::env(RCX_RULES)
foreach corner {slow fast} {
  set factor $::env([string toupper $corner]_RC)
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $::env(SPEF_DIR)/$corner.spef
}

# Time both parasitic sets
foreach {source prefix} {flow "" kit kit_} {
  read_spef -corner slow $::env(SPEF_DIR)/${prefix}slow.spef
  read_spef -corner fast $::env(SPEF_DIR)/${prefix}fast.spef
  puts "slack: timing with the $source parasitics"
  foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded
    report_checks -path_delay min -corner $corner -format full_clock_expanded
    report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $corner
  }
  foreach corner {slow fast} {
    puts "slack: setup $corner $source [format %.4f [worst_slack -max -corner $corner]]"
    puts "slack: hold $corner $source [format %.4f [worst_slack -min -corner $corner]]"
  }
}
check_setup -verbose
exit 0
