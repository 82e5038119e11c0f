# The routed logic's power at the typical corner (the flow bench, benches/flow/bench.py): the
# routed netlist with the flow's parasitics, the typical Liberty, clocks propagated, and the
# switching read from the VCD of the model's locked loop at 600 MHz (benches/flow/dump.sv),
# scope cases/m/ctrl.  Environment: FLOW_LIB, FLOW_NET, FLOW_SPEF, FLOW_SDC, FLOW_VCD, and
# FLOW_POWER_JSON, the file that gets report_power's JSON (read by the bench).  Prints
# "R done 1" last.
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NET)
link_design mudlark_ctrl
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_vcd -scope cases/m/ctrl $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 6
report_power -format json -digits 9 > $::env(FLOW_POWER_JSON)
puts "R done 1"
