# Slack of the routed dac_logic at both Liberty corners, and its power at typical
# Run by flow/logic_flow.py through the flow's own make run, which sets the
# platform's Liberty lists and RESULTS_DIR.

define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(TYP_LIB_FILES) { read_liberty -corner typical $lib }

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

# The flow's extraction has one rule set, so every corner reads the same SPEF
foreach corner {slow fast typical} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Slack, every path group, derates from the SDC
set timing [open $::env(LOGIC_FLOW_TIMING) w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $timing [format "setup_slack %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $timing [format "hold_slack %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $timing

report_checks -path_delay max -scenes slow -group_path_count 3 -digits 3 > $::env(LOGIC_FLOW_PATHS)
report_checks -path_delay min -scenes fast -group_path_count 3 -digits 3 >> $::env(LOGIC_FLOW_PATHS)
check_setup -verbose >> $::env(LOGIC_FLOW_PATHS)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(LOGIC_FLOW_PATHS)

# Power at typical, with the activity of the full-scale sine
read_vcd -scope power_bench/dut $::env(LOGIC_FLOW_VCD)
sta::redirect_file_begin $::env(LOGIC_FLOW_POWER)
report_activity_annotation
sta::redirect_file_end
report_power -scene typical -digits 6 >> $::env(LOGIC_FLOW_POWER)
