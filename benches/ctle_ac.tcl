#!/usr/bin/env tclsh

set bench ctle_ac
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]
set corners {tt ss_hot ss_cold ff_hot ff_cold}
if {$argc > 0} { set corners $argv }

# a failed meas keeps its old value, so each figure must come from this log or the run stops
set logs [run_corner_decks ctle_ac [file join $root benches ctle_ac.sp] {rx_pad rx_term ctle bias} $corners]
set rows {}
foreach corner $corners {
    set log [dict get $logs $corner]
    set idac {}
    foreach line [regexp -all -inline -line {^idac = \S+} $log] { lappend idac [lindex $line 2] }
    if {[llength $idac] != 3} { fail "expected three pin levels at $corner" }
    set outer [expr {max(abs([figure $log vo_pos]), abs([figure $log vo_neg]))}]
    lappend rows [list $corner [figure $log gain_dc] [figure $log peaking] [figure $log vocm] \
        [figure $log pctle] $outer [figure $log compression] [figure $log ictle] \
        [tcl::mathfunc::min {*}$idac] [tcl::mathfunc::max {*}$idac] [figure $log pbias]]
}

set form "%-8s %8s %8s %8s %8s %9s %7s %8s %13s %8s"
puts [format $form corner "DC dB" "pk dB" "CM V" "P mW" "outer mV" "comp %" "ictle uA" "idac uA" "Pbias mW"]
foreach row $rows {
    lassign $row corner gain peak cm power outer comp ictle imin imax pbias
    puts [format "%-8s %8.2f %8.2f %8.3f %8.2f %9.1f %7.1f %8.1f %6.1f..%-6.1f %8.3f" $corner $gain $peak $cm \
        [expr {$power * 1e3}] [expr {$outer * 1e3}] [expr {$comp * 100}] [expr {$ictle * 1e6}] \
        [expr {$imin * 1e6}] [expr {$imax * 1e6}] [expr {$pbias * 1e3}]]
}
