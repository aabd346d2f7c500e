# Antenna check of the routed sequencer
# Input: ANT_ODB, the final layout; the count is in the log (ANT-0002).
if { ![info exists ::env(ANT_ODB)] } {
  error "antenna: ANT_ODB is not set"
}
read_db $::env(ANT_ODB)
check_antennas -verbose
