# Sequencer timing figures

# Load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst slack of each path group at each corner
foreach corner {slow fast} {
  puts "figures: $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "figures: $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
