# Sequencer timing at one corner, routed parasitics
# Run by flow/run.sh with one Liberty corner loaded, as sign-off times it:
# with both corners in one session a derived clock's latency mixes them.
# Inputs: STA_CORNER (slow or fast), STA_LIBERTY, STA_ODB, STA_SPEF, STA_OUT.
foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_OUT PROJECT} {
  if { ![info exists ::env($name)] } {
    error "sta: $name is not set"
  }
}
set corner $::env(STA_CORNER)
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(PROJECT)/flow/gombit_ctrl.sdc
read_spef $::env(STA_SPEF)

# Paths behind the figures, then the figures
set out $::env(STA_OUT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/paths_setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/paths_hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical_$corner.rpt
check_setup -verbose > $out/check_setup_$corner.rpt
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set handle [open $out/slack_$corner.rpt w]
puts $handle "# worst slack at the $corner corner, ns, from flow/sta.tcl"
puts $handle "corner $corner"
puts $handle "setup_slack [format %.4f $setup]"
puts $handle "hold_slack [format %.4f $hold]"
close $handle
puts "sta: $corner setup [format %.4f $setup] hold [format %.4f $hold]"
