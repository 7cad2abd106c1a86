read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# clock gate
set gate [$block findInst cmp_clock_gate]
if {$gate == "NULL"} {
  error "cmp_clock_gate is missing from the routed design"
}
puts "clock_gate_master [[$gate getMaster] getName]"

# cells, flops and core
set cells 0
set flops 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] != "CORE_SPACER"} {
    incr cells
  }
  if {[string match "sg13g2_*df*" [$master getName]]} {
    incr flops
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "flops $flops"
puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"

# routing and antenna checks on the final database
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
