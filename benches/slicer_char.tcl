#!/usr/bin/env tclsh
# Usage: tclsh benches/slicer_char.tcl CORNER

proc fail {message} {
    puts stderr "slicer_char: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/slicer_char.tcl CORNER"
}
set corner [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# NETLISTS AND HEADER
set targets [list build/corners/$corner.spice build/cells/slicer.spice build/cells/thr_dac.spice]
if {[catch {exec make -C $root {*}$targets 2>@1} output]} {
    fail "make failed: $output"
}

# RUN FOLDER
set run [file join $root build run slicer $corner]
file mkdir $run
file copy -force [file join $root build corners $corner.spice] [file join $run corner.spice]
set channel [open [file join $run netlist.spice] w]
foreach path [list build/cells/slicer.spice build/cells/thr_dac.spice spice/rx_slicer.spice] {
    puts $channel ".include [file join $root $path]"
}
puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
close $channel
file copy -force [file join $root benches slicer_char.sp] [file join $run slicer_char.sp]

# SIMULATION
cd $run
set status [catch {exec ngspice -b slicer_char.sp > ngspice.log 2>@1} message]
set channel [open ngspice.log r]
set log [read $channel]
close $channel
if {$status} {
    fail "ngspice failed at $corner ($message), see $run/ngspice.log"
}

# A failed measure keeps its old value, so any error in the log fails the run.
foreach line [split $log "\n"] {
    if {[regexp {^(Error|PPerror)} $line]} {
        fail "ngspice reported '$line' at $corner, see $run/ngspice.log"
    }
}

# FIGURES
set figures [dict create]
foreach line [split $log "\n"] {
    if {[regexp {^figure\s+(\S+)\s+(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
}
set required {
    lsb_mv range_low_mv range_high_mv offset_mid_mv dnl_mid_lsb monotonic_errors
    ref_cm_error_mv dac_power_mw
    code_for_mv_0 code_for_mv_160 code_for_mv_-160 code_for_mv_240
    decide_ps_2 clk_to_q_ps_2 q_settled_ps_2 decide_ps_10 clk_to_q_ps_10 q_settled_ps_10
    kick_diff_mv_10 kick_cm_mv_10 kick_diff_mv_200 kick_cm_mv_200
    slicer_power_mw_10 clk_pin_ff_10 cin_ff_50 cin_ff_-100 hysteresis_mv pattern_toggles_10
}
dict for {name value} $figures {
    puts "$name = $value"
}
set missing {}
foreach name $required {
    if {![dict exists $figures $name]} {
        lappend missing $name
    }
}
if {[llength $missing] > 0} {
    fail "figures missing at $corner: $missing, see $run/ngspice.log"
}
