# final design at one corner
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics, scaled to the corner
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(TIMING_RC) -cc_factor $::env(TIMING_RC) -gndc_factor $::env(TIMING_RC)
write_spef $::env(TIMING_DIR)/final.spef
read_spef $::env(TIMING_DIR)/final.spef

# reports
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(TIMING_DIR)/setup.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 3 > $::env(TIMING_DIR)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(TIMING_DIR)/electrical.rpt
check_setup -verbose > $::env(TIMING_DIR)/check_setup.rpt

# results for flow/run
puts "result setup [sta::worst_slack -max]"
puts "result hold [sta::worst_slack -min]"
puts "result slew [sta::max_slew_violation_count]"
puts "result capacitance [sta::max_capacitance_violation_count]"
puts "result fanout [sta::max_fanout_violation_count]"
puts "result antenna [check_antennas]"
