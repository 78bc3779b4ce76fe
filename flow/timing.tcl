# One corner to a session, as sign-off times it: the slow or the fast Liberty alone, the flow's
# extracted parasitics, the SDC read once the tree is built, and the 5% derate.
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if { ![info exists ::env($name)] || ![file isfile $::env($name)] } {
    error "$name names no file"
  }
}
set corner $::env(TIMING_CORNER)

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
# The SDC sets the port loads after the parasitics are read, and OpenSTA times those loads
# only once the parasitics are read again.
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# sign-off derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

if { [sta::format_time 1e-9 3] ne "1.000" } {
  error "the session's time unit is not 1 ns"
}
if { ![check_setup -verbose] } {
  error "check_setup found a port, register or path without constraints"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}

puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
