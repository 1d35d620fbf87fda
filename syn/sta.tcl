set results $::env(RESULTS)
set corner $::env(CORNER)
set libraries [dict create \
    slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set rc_scale [dict create slow 1.1 fast 0.9]

read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# the kit's extraction rules are nominal, so the rc corners are scaled from them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
set scale [dict get $rc_scale $corner]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(REPORTS)/$corner.spef
read_spef $::env(REPORTS)/$corner.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
