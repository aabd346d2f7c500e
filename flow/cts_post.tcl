# Take the tree's buffers out of CLK, keep the kit cells, repair timing
# The free clock reaches three clock pins (x_flop, y_flop, sense_gate), and the
# design puts no buffer there: each would be clock energy every cycle and
# read access between CLK and SAE. The stock tree builder always inserts a
# root and a level below it, so those buffers are removed again here.
set tree_buffers {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match clkbuf_* [$inst getName]] || [string match clkload* [$inst getName]] } {
    lappend tree_buffers [$inst getName]
  }
}
if { [llength $tree_buffers] > 0 } {
  remove_buffers {*}$tree_buffers
}
foreach pin {x_flop/CLK y_flop/CLK sense_gate/CLK} {
  set net [get_full_name [get_nets -of_objects [get_pins $pin]]]
  if { $net ne "CLK" } {
    error "cts_post: $pin is on $net, not on CLK"
  }
}
puts "cts_post: removed [llength $tree_buffers] clock tree buffers: $tree_buffers"

source $::env(PROJECT)/flow/keep.tcl
set ::clock_tree_built 1
source $::env(PROJECT)/flow/gombit_ctrl.sdc
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
