read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 4
