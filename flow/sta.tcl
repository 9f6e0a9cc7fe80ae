# ----------------------------------------------------------------------------
# sta.tcl : final slack and electrical checks at one corner
# ----------------------------------------------------------------------------
# openroad -no_init -exit flow/sta.tcl with FLOW_RESULTS (the flow's result
# folder), LIBERTY (one corner's Liberty) and SDC set. One corner is loaded
# for each session, so that no latency mixes the two corners.

read_liberty $::env(LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(SDC)
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
