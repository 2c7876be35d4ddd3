# one library corner a session, on the routed and extracted database
set results $::env(MIRA_RESULTS)

read_db $results/6_final.odb
foreach library $::env(MIRA_LIBERTY) {
    read_liberty $library
}

# the spef is read again after the constraints, whose loads would otherwise
# be timed without it
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MIRA_SDC)
read_spef $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# OpenSTA's own counts of the pins over each limit; a check that finds no limit
# on any pin would count none, so that stops the script instead
foreach check {max_slew max_capacitance max_fanout} {
    set limit [sta::${check}_check_limit]
    if {!($limit > 0 && $limit < 1e29)} {
        error "no pin has a $check limit"
    }
    puts "${check}_violations = [sta::${check}_violation_count]"
}
