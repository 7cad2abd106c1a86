read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

if {![check_setup -verbose]} {
  error "check_setup found unconstrained or inconsistent timing"
}

# cmp_clk must still come through the kit's clock gate
if {[llength [find_timing_paths -through [get_pins cmp_clock_gate/GCLK] -to [get_ports cmp_clk]]] == 0} {
  error "no path from cmp_clock_gate/GCLK to cmp_clk"
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
