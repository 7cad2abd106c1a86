# CTS would build an H-tree of five buffers on clk and a buffer tree under every gated clock,
# although the root has few sinks and an sg13g2_lgcp_1 drives a handful of flops within the slew
# limits. So the root's sinks are split here into groups of at most 8, the kit's fanout limit, each
# behind one sg13g2_buf_1 placed at its middle and driven by the clk port. These nets and every
# gated net with at most 8 flops are marked special while clock_tree_synthesis runs, which makes CTS
# pass over them, and are cleared again right after; CTS still builds the trees of larger gated
# nets.
rename clock_tree_synthesis clock_tree_synthesis_all_nets

proc split_root_clock { } {
  set block [ord::get_db_block]
  set root [[$block findBTerm clk] getNet]
  set sinks {}
  foreach iterm [$root getITerms] {
    if { [$iterm isInputSignal] } {
      lassign [$iterm getAvgXY] found x y
      lappend sinks [list $iterm $x $y]
    }
  }
  if { [llength $sinks] == 0 } {
    error "the clk port drives no sink"
  }

  # groups of equal size along the longer side of the sinks' bounding box
  set xs [lmap sink $sinks { lindex $sink 1 }]
  set ys [lmap sink $sinks { lindex $sink 2 }]
  set width [expr { [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] }]
  set height [expr { [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] }]
  set sinks [lsort -integer -index [expr { $width >= $height ? 1 : 2 }] $sinks]
  set count [expr { ([llength $sinks] + 7) / 8 }]
  set size [expr { ([llength $sinks] + $count - 1) / $count }]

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
  return [list $root {*}$leaves]
}

proc clock_tree_synthesis { args } {
  set skipped [split_root_clock]
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getName] != "sg13g2_lgcp_1" } {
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
