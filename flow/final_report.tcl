set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]

# SIZE
set physical_only [find_physical_only_masters]
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $physical_only [[$instance getMaster] getName]] < 0} {
        incr cells
    }
}
set core [ord::get_db_core]
set micron [[ord::get_db_block] getDbUnitsPerMicron]
puts $channel "cells $cells"
puts $channel [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

# DERATES
# Read back from the timer's own SDC, not from the constraint file
set timer_sdc [file join $::env(REPORTS_DIR) 6_timer.sdc]
write_sdc $timer_sdc
set sdc_channel [open $timer_sdc r]
foreach line [split [read $sdc_channel] "\n"] {
    if {[string match "set_timing_derate *" $line]} {
        puts $channel "derate $line"
    }
}
close $sdc_channel
close $channel

# SLACK PER CORNER
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "\n$check $corner"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
    }
}
