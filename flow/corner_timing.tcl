# one corner a session, so that no latency or limit of the other corner leaks in
set results $::env(FLOW_RESULTS)

read_liberty $::env(CORNER_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns -capacitance pF

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# the violation counters crash OpenROAD (CheckFanouts::check) unless the checks
# have been reported once in the session, so the list of violators comes first
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
check_antennas
