# worst setup and hold slack of the routed ctrl at one corner, with its extracted parasitics
set corner $env(CORNER)
set results $env(RESULTS)

read_liberty $env(LIBERTY)
read_verilog $results/6_final.v
link_design ctrl
read_sdc $env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_${corner}_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [worst_slack -min]]"
