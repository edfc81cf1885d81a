# one liberty corner a session, so no corner's latency leaks into another's
set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# OpenSTA skips clear-to-output arcs by default, which would leave FILT, PH1 and PH2 untimed
# from PG_CMP. They are enabled so that the 10 ns bound from the pin reaches those outputs.
set sta_preset_clear_arcs_enabled 1

# parasitics from the flow's own extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

# paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 \
  > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 \
  > $reports/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/${corner}_electrical.rpt
check_setup -verbose > $reports/${corner}_constraints.rpt

# figures
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}

set figures [open $reports/$corner.txt w]
puts $figures "constraint_problems = [llength [sta::check_timing_cmd 1 1 1 1 1 1 1]]"
puts $figures "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts $figures "electrical_violations = [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count] }]"
puts $figures "cells = $cells"
puts $figures "cell_area_um2 = [format %.1f $area]"
close $figures
