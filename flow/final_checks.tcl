# Final figures for the flow bench

# Count signal nets that join pins but carry no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
utl::metric_int "route__net__unrouted" $unrouted

# Check antennas on the filled layout
check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log

# Report the worst setup and hold slack of each corner, with the SDC's derates
set handle [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check limit} {setup -max hold -min} {
        set slack [worst_slack $limit -corner $corner]
        utl::metric_float "timing__${check}__ws__corner:$corner" $slack
        puts $handle [format "%-6s %-5s %.4f" $corner $check $slack]
    }
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded >> $::env(REPORTS_DIR)/6_corners.rpt
}
close $handle
