#!/usr/bin/env tclsh

set bench flow
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]
if {$argc != 0} {
    fail "usage: tclsh benches/flow.tcl (runs in SIGNOFF_DIR, or build/run/flow when it is not set)"
}

# SETTINGS
set flow_home [require_env FLOW_HOME]
set config [require_file [file join $root flow config.mk]]
set reader [require_file [file join $root flow reports.py]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set rundir [file normalize $env(SIGNOFF_DIR)]
} else {
    set rundir [file join $root build run flow]
}
require_file [file join $flow_home Makefile]

# One thread, because the bench's CPU time is budgeted and a second thread in pin access and
# detailed routing costs some 15 % more CPU for the same result.
set threads 1

# RUN THE FLOW
# A fresh work folder every time, so no step is taken over from an earlier run.
set work [file join $rundir orfs]
file delete -force $work
file mkdir $work
set log [file join $rundir flow.log]
set script {make -C "$1" DESIGN_CONFIG="$2" WORK_HOME="$3" NUM_CORES="$4" > "$5" 2>&1; status=$?; times; exit $status}
if {[catch {exec bash -c $script bash $flow_home $config $work $threads $log} message]} {
    set tail [lrange [split [string trim [read_file $log]] "\n"] end-4 end]
    fail "the flow failed (see $log):\n[join $tail \n]"
}
set cpu [children_cpu $message "the flow"]

# ROUTED FIGURES
set design [file join sky130hd jacova_logic base]
set command [list python3 $reader --reports [file join $work reports $design] --logs [file join $work logs $design]]
if {[catch {exec {*}$command 2>@ stderr} figures]} {
    fail "the routed reports could not be read: $figures"
}
puts $figures
puts "cpu_s = [format %.1f $cpu]"
