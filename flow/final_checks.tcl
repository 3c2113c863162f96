# ============================================================================
# final_checks.tcl    Corner slacks, Gray path and clock crossings
# ============================================================================
set report [file join $::env(REPORTS_DIR) blendt_checks.rpt]
close [open $report w]

proc heading { report text } {
    set channel [open $report a]
    puts $channel "\n=== $text"
    close $channel
}

heading $report "units"
set channel [open $report a]
puts $channel "time [sta::unit_scale_suffix time]"
close $channel

# ----------------------------------------------------------------------------
# Worst slack of each path group at each corner
# ----------------------------------------------------------------------------
foreach corner {slow fast} {
    foreach delay {max min} {
        heading $report "slack $delay $corner"
        report_checks -path_delay $delay -corner $corner -format slack_only >> $report
    }
}

# ----------------------------------------------------------------------------
# Gray counter into the first synchroniser flops
# ----------------------------------------------------------------------------
set gray_capture [get_pins -of_objects [get_cells frequency.gray_meta*] \
                      -filter "direction == input && name == D"]
heading $report "gray capture pins [llength $gray_capture]"

foreach corner {slow fast} {
    heading $report "gray path $corner"
    report_checks -path_delay max -corner $corner -to $gray_capture \
        -format full_clock_expanded >> $report
    heading $report "gray bits $corner"
    report_checks -path_delay max -corner $corner -to $gray_capture \
        -group_path_count 1000 -endpoint_path_count 1 -format end >> $report
}

# ----------------------------------------------------------------------------
# Other crossings
# ----------------------------------------------------------------------------
# Every crossing but the Gray bits must be a false path, so none may be timed
# between the two clocks.
foreach {launch capture} {FBCLK REFCLK REFCLK FBCLK} {
    foreach delay {max min} {
        set paths [find_timing_paths -path_delay $delay -from [get_clocks $launch] \
                       -to [get_clocks $capture] -group_path_count 1000 \
                       -endpoint_path_count 1 -unique_paths_to_endpoint]
        set outside 0
        foreach path $paths {
            if { ![string match {frequency.gray_meta*/D} [get_full_name [$path pin]]] } {
                incr outside
            }
        }
        heading $report "crossing $launch $capture $delay: [llength $paths] timed, $outside outside the gray path"
    }
}
