# One corner of the routed logic in OpenSTA, alone in its session (the flow bench,
# benches/flow/bench.py): the routed netlist, the flow's extracted parasitics, the flow's
# constraints (flow/constraint.sdc, with the 5 % derate) and one Liberty corner, clocks propagated.
# Environment: FLOW_LIB (the corner's Liberty), FLOW_NET (6_final.v), FLOW_SPEF (6_final.spef),
# FLOW_SDC.  Prints, each on its own line as "R key value":
#   setup_ns, hold_ns      worst slack, recovery and removal included (sta_recovery_removal)
#   setup_viol, hold_viol  endpoints with negative setup (recovery) or hold (removal) slack
#   max_slew, max_cap, max_fanout  pins over Liberty's or the constraints' limit
#   annotated, nets        nets with extracted parasitics, nets driven by a cell
# and "R done 1" last; an error ends the session before it (the bench reads that as no result).
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NET)
link_design mudlark_ctrl
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_clock_properties
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "R setup_ns [format %.4f [worst_slack -max]]"
puts "R hold_ns [format %.4f [worst_slack -min]]"
puts "R setup_viol [sta::endpoint_violation_count max]"
puts "R hold_viol [sta::endpoint_violation_count min]"
puts "R max_slew [sta::max_slew_violation_count]"
puts "R max_cap [sta::max_capacitance_violation_count]"
puts "R max_fanout [sta::max_fanout_violation_count]"
puts "R done 1"
