# Boadex routed sequencer check

set results $::env(FLOW_RESULTS)

# load one corner with the routed parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst slacks
puts "setup_ns = [worst_slack -max]"
puts "hold_ns = [worst_slack -min]"
report_checks -path_delay min_max -format end -group_path_count 2

# report slew, capacitance and fanout violators
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"

# count antenna violations and unrouted nets
puts "antenna_violations = [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
