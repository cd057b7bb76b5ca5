read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)

set ::clock_tree_built 1
read_sdc $::env(PHASE_SDC)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)

check_setup -verbose
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_clock_latency

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
  error "no constrained path at $::env(CORNER)"
}
set antennas [check_antennas]
puts [format "corner %s setup %.4f hold %.4f antennas %d" $::env(CORNER) $setup $hold $antennas]
