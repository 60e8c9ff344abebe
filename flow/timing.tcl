# control logic: slack at one Liberty corner, and antenna check

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Time the reset's recovery and removal and the clock gate's enable too
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

puts "== setup checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== setup"
report_checks -path_delay max -format slack_only
puts "== hold"
report_checks -path_delay min -format slack_only
puts "== antenna"
check_antennas
puts "== end"
