# ONE CORNER
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# PATHS
set rpt $::env(TIMING_REPORT)
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 > $rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# CELLS, fill left out
set n 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } { continue }
  incr n
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "tamsel_cells %d area %.1f" $n [expr { $area / double($dbu * $dbu) }]]
