#!/usr/bin/env tclsh

set bench rx_term
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]
set corners {tt ss_hot ss_cold ff_hot ff_cold}
if {$argc > 0} { set corners $argv }

# ngspice exits 0 on some failed runs, so every value is checked below
set logs [run_corner_decks rx_term [file join $root benches rx_term.sp] {rx_pad rx_term} $corners]
set rows {}
foreach corner $corners {
    set log [dict get $logs $corner]
    set ron {}
    set levels [regexp -all -inline -line {^ron = \S+} $log]
    if {[llength $levels] != 3} { fail "expected three switch levels at $corner" }
    foreach line $levels { lappend ron [lindex $line 2] }
    lappend rows [list $corner [figure $log rleg_p] [figure $log rleg_n] {*}$ron \
        [figure $log cterm] [figure $log cleg] [figure $log vtap]]
}

set form "%-8s %8s %8s %9s %9s %9s %10s %9s %8s"
puts [format $form corner "Rp ohm" "Rn ohm" "Ron 1.05" "Ron 1.20" "Ron 1.35" "Cterm fF" "Cleg fF" "tap V"]
foreach row $rows {
    lassign $row corner rp rn r1 r2 r3 ct cl vt
    puts [format "%-8s %8.2f %8.2f %9.2f %9.2f %9.2f %10.1f %9.1f %8.3f" $corner $rp $rn $r1 $r2 $r3 \
        [expr {$ct * 1e15}] [expr {$cl * 1e15}] $vt]
}
