# one Liberty corner a session, on the routed netlist and the flow's extracted parasitics
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design huisarcal_ctrl

# The SDC's port budgets are taken from the built tree, and a load set after the parasitics is only
# timed right once they are read again.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $results/6_final.spef

if {$::env(FLOW_MODE) eq "power"} {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation > $reports/activity_$corner.rpt
    report_power -digits 6 > $reports/power_$corner.rpt
    lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
    puts [format "power_w %.6e" $total]
    exit
}

check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt

# clock gates, each enable against its own gate's clock
set gate_enables {}
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *] {
    lappend gate_enables [get_pins -of_objects $gate -filter "direction == input && name == GATE"]
}
report_checks -path_delay min_max -to $gate_enables -group_path_count 3 -digits 3 > $reports/gates_$corner.rpt

report_clock_skew -digits 3 > $reports/skew_$corner.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
