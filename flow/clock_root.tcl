# ============================================================================
# clock_root.tcl               clk100 root buffer, then the SDC
# ============================================================================
# The divider flop drives its own toggle inverter and the clk100 port
# directly. Every clock pin of clk100 moves behind one buffer, the root of
# the generated clock in the SDC. It is a plain buffer and not a clock
# buffer, because the tree builder skips a net that a clock buffer drives
# (CTS-0105) and leaves it unbuilt.
set block [ord::get_db_block]
set clock_pins {}
foreach pin [get_pins -of_objects [get_nets clk100] -filter "direction == input"] {
  if { [get_property $pin is_clock] } {
    lappend clock_pins $pin
  }
}
if { [llength $clock_pins] < 100 } {
  error "clock_root.tcl: only [llength $clock_pins] clock pins on clk100"
}

set root [insert_buffer -net clk100 -buffer_cell sky130_fd_sc_hd__buf_4 \
  -load_pins $clock_pins -buffer_name clk100_root -net_name clk100_tree]
set root_name [get_full_name $root]
[$block findInst $root_name] rename clk100_root
set_dont_touch [get_cells clk100_root]
# The net takes another name than the buffer, because a SPEF node of a net
# named like an instance (clk100_root:15) reads as a pin of that instance.
set root_net [get_full_name [get_nets -of_objects [get_pins clk100_root/X]]]
[$block findNet $root_net] rename clk100_tree
puts "clock_root.tcl: [llength $clock_pins] clock pins behind clk100_root"

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
read_sdc $::env(LOGIC_SDC)
