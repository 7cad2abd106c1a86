# CTS would build an H-tree of five buffers on clk and a buffer tree under every gated clock,
# although the root has few sinks and an sg13g2_lgcp_1 drives a handful of flops within the slew
# limits. The clk port drives the root gate alone. The root gate drives up to 8 sinks itself, the
# kit's fanout limit; more are split here into groups of at most 8, each behind one sg13g2_buf_1
# placed at its middle. These
# nets, the port's and every gated net with at most 8 flops are marked special while
# clock_tree_synthesis runs, which makes CTS pass over them, and are cleared again right after; CTS
# still builds the trees of larger gated nets.
rename clock_tree_synthesis clock_tree_synthesis_all_nets

# The one clock inverter drives the sample and comparator gates, two sinks close together, and CTS
# is kept off its net too. The flow's repair_clock_inverters would give each gate its own copy, one
# more sink on the root gate and a second inverter switching every cycle, so it is left out.
rename repair_clock_inverters repair_clock_inverters_left_out
proc repair_clock_inverters { } {
  puts "clock inverters kept as synthesized"
}

proc split_root_clock { } {
  set block [ord::get_db_block]
  set port [[$block findBTerm clk] getNet]
  set gate [$block findInst root_clock_gate]
  if { $gate == "NULL" } {
    error "no root_clock_gate in the design"
  }
  foreach iterm [$port getITerms] {
    if { [$iterm isInputSignal] && [[$iterm getInst] getName] != "root_clock_gate" } {
      error "the clk port drives [[$iterm getInst] getName] besides root_clock_gate"
    }
  }
  set root [[$gate findITerm GCLK] getNet]
  set sinks {}
  foreach iterm [$root getITerms] {
    if { [$iterm isInputSignal] } {
      lassign [$iterm getAvgXY] found x y
      lappend sinks [list $iterm $x $y]
    }
  }
  if { [llength $sinks] == 0 } {
    error "root_clock_gate drives no sink"
  }

  # groups of equal size along the longer side of the sinks' bounding box
  set xs [lmap sink $sinks { lindex $sink 1 }]
  set ys [lmap sink $sinks { lindex $sink 2 }]
  set width [expr { [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] }]
  set height [expr { [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] }]
  set sinks [lsort -integer -index [expr { $width >= $height ? 1 : 2 }] $sinks]
  set count [expr { ([llength $sinks] + 7) / 8 }]
  set size [expr { ([llength $sinks] + $count - 1) / $count }]
  if { $count == 1 } {
    puts "clock root: [llength $sinks] sinks driven by root_clock_gate alone"
    return [list $port $root]
  }

  set master [[ord::get_db] findMaster sg13g2_buf_1]
  set leaves {}
  for { set group 0 } { $group < $count } { incr group } {
    set members [lrange $sinks [expr { $group * $size }] [expr { ($group + 1) * $size - 1 }]]
    set buffer [odb::dbInst_create $block $master "clock_root_buffer_$group"]
    set leaf [odb::dbNet_create $block "clock_root_$group"]
    $leaf setSigType CLOCK
    [$buffer findITerm A] connect $root
    [$buffer findITerm X] connect $leaf
    set x 0
    set y 0
    foreach member $members {
      lassign $member iterm sink_x sink_y
      $iterm disconnect
      $iterm connect $leaf
      incr x $sink_x
      incr y $sink_y
    }
    $buffer setLocation [expr { $x / [llength $members] }] [expr { $y / [llength $members] }]
    $buffer setPlacementStatus PLACED
    lappend leaves $leaf
    puts "clock root group $group: [llength $members] sinks behind clock_root_buffer_$group"
  }
  global_connect
  return [list $port $root {*}$leaves]
}

proc clock_tree_synthesis { args } {
  set skipped [split_root_clock]
  set root [lindex $skipped 1]
  foreach iterm [$root getITerms] {
    set inst [$iterm getInst]
    if { [$iterm isInputSignal] && [string match "sg13g2_inv_*" [[$inst getMaster] getName]] } {
      set inverted [[$inst findITerm Y] getNet]
      lappend skipped $inverted
      puts "inverted clock [$inverted getName]: [expr { [llength [$inverted getITerms]] - 1 }] sinks, driven by [$inst getName] alone"
    }
  }
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getName] != "sg13g2_lgcp_1" || [$inst getName] == "root_clock_gate" } {
      continue
    }
    set net [[$inst findITerm GCLK] getNet]
    if { $net == "NULL" } {
      continue
    }
    set sinks [expr { [llength [$net getITerms]] - 1 }]
    if { $sinks <= 8 } {
      lappend skipped $net
      puts "gated clock [$net getName]: $sinks sinks, driven by [$inst getName] alone"
    }
  }
  foreach net $skipped {
    $net setSpecial
  }
  clock_tree_synthesis_all_nets {*}$args
  foreach net $skipped {
    $net clearSpecial
  }
}
