#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build run frontend]
set corners {tt ss_hot ss_cold ff_hot ff_cold}
if {$argc > 0} { set corners $argv }
file mkdir $run
cd $run

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "rx_term: no value for $name"
    }
    return $value
}

set template [file join $root benches rx_term.sp]
if {![file readable $template]} { error "rx_term: missing $template" }
set fd [open $template]
set deck [read $fd]
close $fd

set rows {}
foreach corner $corners {
    set header [file join $root build corners $corner.spice]
    foreach need [list $header [file join $root build cells rx_pad.spice] [file join $root build cells rx_term.spice]] {
        if {![file readable $need]} { error "rx_term: missing $need (run make corners and make netlist)" }
    }
    set text [string map [list @CORNER@ $header @CELLS@ [file join $root build cells]] $deck]
    set path [file join $run rx_term_$corner.sp]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd

    # ngspice exits 0 on some failed runs, so every value is checked below
    if {[catch {exec ngspice -b $path 2>@1} log]} { error "rx_term: ngspice failed at $corner\n$log" }
    set fd [open [file join $run rx_term_$corner.log] w]
    puts $fd $log
    close $fd

    set ron {}
    set levels [regexp -all -inline -line {^ron = \S+} $log]
    if {[llength $levels] != 3} { error "rx_term: expected three switch levels at $corner" }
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
