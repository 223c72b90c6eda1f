#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build run frontend]
set corners {tt ss_hot ss_cold ff_hot ff_cold}
if {$argc > 0} { set corners $argv }
file mkdir $run
cd $run

proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "ctle_ac: no value for $name"
    }
    return $value
}

set template [file join $root benches ctle_ac.sp]
if {![file readable $template]} { error "ctle_ac: missing $template" }
set fd [open $template]
set deck [read $fd]
close $fd

set rows {}
foreach corner $corners {
    set header [file join $root build corners $corner.spice]
    set needs [list $header]
    foreach cell {rx_pad rx_term ctle bias} { lappend needs [file join $root build cells $cell.spice] }
    foreach need $needs {
        if {![file readable $need]} { error "ctle_ac: missing $need (run make corners and make netlist)" }
    }
    set path [file join $run ctle_ac_$corner.sp]
    set fd [open $path w]
    puts -nonewline $fd [string map [list @CORNER@ $header @CELLS@ [file join $root build cells]] $deck]
    close $fd

    # a failed meas keeps its old value, so each figure must come from this log or the run stops
    if {[catch {exec ngspice -b $path 2>@1} log]} { error "ctle_ac: ngspice failed at $corner\n$log" }
    set fd [open [file join $run ctle_ac_$corner.log] w]
    puts $fd $log
    close $fd

    set idac {}
    foreach line [regexp -all -inline -line {^idac = \S+} $log] { lappend idac [lindex $line 2] }
    if {[llength $idac] != 3} { error "ctle_ac: expected three pin levels at $corner" }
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
