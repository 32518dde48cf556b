# routed timing at one corner

set corner $::env(TIMING_CORNER)
set out $::env(TIMING_DIR)
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
array set liberty {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
array set rc_scale {slow 1.11 fast 0.89}

# load the routed design with this corner's Liberty alone
read_db $::env(ODB_FILE)
read_liberty $lib_dir/$liberty($corner)

# extract wiring at this corner
# The flow's rules are nominal, so the slow corner takes 11% more resistance and capacitance and the fast one 11% less.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc_scale($corner) -cc_factor $rc_scale($corner) -gndc_factor $rc_scale($corner)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# read the constraints on the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_HOME)/flow/constraint.sdc

# report
check_setup -verbose > $out/${corner}_check_setup.rpt
report_worst_slack -max -digits 4 > $out/${corner}_setup.rpt
report_worst_slack -min -digits 4 > $out/${corner}_hold.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $out/${corner}_setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $out/${corner}_hold_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt
check_antennas -report_file $out/${corner}_antennas.rpt
