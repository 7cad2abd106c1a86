read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)

# the pins that take activity: every port and leaf pin but internal and supply pins
set pins 0
foreach pin [concat [get_ports *] [get_pins -hierarchical *]] {
  if {[lsearch -exact {internal power ground} [get_property $pin direction]] < 0} {
    incr pins
  }
}
puts "pins $pins"
report_activity_annotation -report_unannotated
report_power -digits 6
