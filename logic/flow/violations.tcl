set results $::env(GAVIA_RESULTS)
set reports $::env(GAVIA_REPORTS)

read_db $results/6_final.odb

drt::check_drc -output_file $reports/drc.txt
set channel [open $reports/drc.txt]
set drc [regexp -all -line {^violation type:} [read $channel]]
close $channel

set antenna [check_antennas -report_file $reports/antennas.txt]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} continue
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms > 1 && [$net getWire] eq "NULL"} {
        puts stderr "unrouted: [$net getName]"
        incr unrouted
    }
}

puts "violations = [expr {$drc + $antenna + $unrouted}]"
