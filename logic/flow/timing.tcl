# one Liberty corner a session, so that no clock latency mixes the corners
set corner $::env(GAVIA_CORNER)
set results $::env(GAVIA_RESULTS)
set reports $::env(GAVIA_REPORTS)

foreach lib $::env(GAVIA_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(GAVIA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# an unclocked register or an unconstrained endpoint would leave its paths out of the slack
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks > $reports/check_setup_$corner.txt
set channel [open $reports/check_setup_$corner.txt]
set findings [string trim [read $channel]]
close $channel
if {$findings ne ""} {
    puts stderr "check_setup at the $corner corner:\n$findings"
    exit 1
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/setup_$corner.txt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/hold_$corner.txt

foreach {name side} {setup max hold min} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-3} {
        puts stderr "no $name path at the $corner corner"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $name $corner [sta::time_sta_ui $slack]]
}
