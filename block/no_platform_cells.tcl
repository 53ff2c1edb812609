# tc_link_check steps that would add platform cells

# Replace the flow's repair steps, which would add platform buffers or swap
# cells for platform ones. The platform's logic cells have no netlist here,
# so a block holding one could not pass LVS.
proc repair_design_helper { args } {
  puts "tc_link_check: repair_design left out"
}

proc repair_timing_helper { args } {
  puts "tc_link_check: repair_timing left out"
}

proc recover_power_helper { args } {
  puts "tc_link_check: recover_power left out"
}

# The block has no clock, so the clock-tree step has nothing to build, and
# with every platform cell set dont_use it would stop for want of a buffer.
if { [llength [all_clocks]] == 0 } {
  proc clock_tree_synthesis { args } {
    puts "tc_link_check: no clock, clock_tree_synthesis left out"
  }
}
