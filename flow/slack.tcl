# Worst setup and hold slack of the routed tm_ctrl at one corner, read alone
# (one Liberty, the flow's extraction 6_final.spef, the committed SDC, clocks
# propagated). Run by benches/flow.sh once for the slow and once for the fast
# corner:  CORNER=slow LIB=<liberty> RESULTS=<flow results> SDC=flow/constraint.sdc
#          openroad -exit -no_init flow/slack.tcl
# Prints "slack CORNER setup X" and "slack CORNER hold X" in ns.
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "slack $::env(CORNER) setup [format %.3f [sta::worst_slack -max]]"
puts "slack $::env(CORNER) hold [format %.3f [sta::worst_slack -min]]"
