read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

write_sdf -include_typ -no_timestamp -no_version -digits 4 $::env(FLOW_SDF)
