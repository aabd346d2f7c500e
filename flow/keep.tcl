# Keep the kit cells that the RTL instantiates
# Every instance named in rtl/gombit_ctrl.sv keeps its master and its
# connections through repair and clock tree synthesis; the decode gates among
# them change one input at each edge, which restructuring would undo.
set kept_cells {
  x_flop y_flop half_flop request_flop write_flop wide_flop widest_flop
  open_early_gate window_gate wordline_gate write_gate
  late_gate quiet_gate release_gate precharge_gate sense_gate
}
# Connect supplies first: global_connect skips dont_touch instances later
if { [[ord::get_db_block] findNet VDD] == "NULL" } {
  add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
  add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
}
global_connect

foreach name $kept_cells {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst == "NULL" } {
    error "keep: no instance $name in the synthesised netlist"
  }
  set_dont_touch [get_cells $name]
}
puts "keep: [llength $kept_cells] instantiated kit cells set dont_touch"
