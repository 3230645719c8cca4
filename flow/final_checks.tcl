# =============================================================================
# final_checks.tcl   Slack at each corner and unrouted nets
# =============================================================================

proc append_line {file text} {
    set channel [open $file a]
    puts $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Worst slack of each path group, one corner at a time
# -----------------------------------------------------------------------------

set slack_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $slack_report w]

foreach corner $::env(CORNERS) {
    append_line $slack_report "corner $corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $slack_report
    append_line $slack_report "corner $corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $slack_report
}

# -----------------------------------------------------------------------------
# Signal nets with two or more pins and no wire
# -----------------------------------------------------------------------------

set net_report [file join $::env(REPORTS_DIR) 6_unrouted_nets.rpt]
set channel [open $net_report w]
set checked 0
set unrouted 0

foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    incr checked
    if {[$net getWire] eq "NULL"} {
        puts $channel "unrouted [$net getName]"
        incr unrouted
    }
}

puts $channel "unrouted nets $unrouted of $checked"
puts $channel "design_is_routed [design_is_routed -verbose]"
close $channel
