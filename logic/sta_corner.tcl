# Routed trim search logic at one corner
set results $::env(FLOW_RESULTS)
set factor $::env(RC_FACTOR)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $::env(PARCEL_ROOT)/logic/trim_sar.sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] == "POWER" || [$net getSigType] == "GROUND"} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] == "NULL"} {
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# extract, then scale to this corner's RC
# The flow's rules file holds one nominal corner, so the scale stands in for max and min RC. It must
# follow the extraction, because adjust_rc before it scales the resistance alone.
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# report the worst paths, then the worst slacks
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
