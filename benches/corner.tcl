#!/usr/bin/env tclsh
# Writes the model header of one corner of signoff/jacova.limits.toml or benches/crossed_corners.txt.
# Usage: tclsh benches/corner.tcl CORNER ?OUTFILE?

proc fail {message} {
    puts stderr "corner.tcl: $message"
    exit 1
}

proc read_corners {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set corners {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} { lappend corners $current }
    return $corners
}

# The crossed table holds name, process, temp, vdd, res and cap on one line. Typical R and C
# are left out of the dict, as in the locked corners.
proc read_crossed {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set corners {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match {#*} $line]} { continue }
        if {[llength $line] != 6} {
            fail "$path line $number: expected name process temp vdd res cap"
        }
        lassign $line name process temp vdd res cap
        if {$process ni {tt ss ff sf fs}} { fail "$path line $number: unknown process '$process'" }
        if {![string is double -strict $temp] || $temp < -55 || $temp > 150} {
            fail "$path line $number: temperature '$temp' out of range"
        }
        if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.0} {
            fail "$path line $number: '$vdd' is not a supply voltage"
        }
        if {$res ni {typical high low} || $cap ni {typical high low}} {
            fail "$path line $number: R and C corners are typical, high or low"
        }
        if {($res eq "typical") != ($cap eq "typical")} {
            fail "$path line $number: the kit pairs typical R only with typical C"
        }
        set corner [dict create name $name process $process vdd $vdd temp $temp]
        if {$res ne "typical"} { dict set corner res $res }
        if {$cap ne "typical"} { dict set corner cap $cap }
        lappend corners $corner
    }
    return $corners
}

if {[llength $argv] < 1} {
    fail "usage: tclsh benches/corner.tcl CORNER ?OUTFILE?"
}
set wanted [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set found {}
foreach corner [read_corners [file join $root signoff jacova.limits.toml]] {
    if {[dict get $corner name] eq $wanted} { set found $corner }
}
if {$found eq {}} {
    foreach corner [read_crossed [file join $root benches crossed_corners.txt]] {
        if {[dict get $corner name] eq $wanted} { set found $corner }
    }
}
if {$found eq {}} {
    fail "no corner named '$wanted' in signoff/jacova.limits.toml or benches/crossed_corners.txt"
}

set process [dict get $found process]
set res typical
set cap typical
set rescap_res nom
set rescap_cap nom
if {[dict exists $found res]} {
    set res [dict get $found res]
    set rescap_res [dict get $found res]
}
if {[dict exists $found cap]} {
    set cap [dict get $found cap]
    set rescap_cap [dict get $found cap]
}
set models $::env(PDK_ROOT)/sky130A/libs.tech/combined

set lines [list "* $wanted" \
    ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1" \
    ".include $models/continuous/parameters_fet_$process.spice" \
    ".include $models/continuous/parameters_res_$rescap_res.spice" \
    ".include $models/continuous/parameters_cap_$rescap_cap.spice"]
foreach part {global fet bjt diodes resistors capacitors} {
    lappend lines ".include $models/continuous/models_$part.spice"
}
lappend lines ".include $models/corners/$process.spice" \
    ".include $models/corners/$process/specialized_cells.spice" \
    ".include $models/rescap/res_${res}__cap_${cap}.spice" \
    ".include $models/rescap/res_${res}__cap_${cap}__lin.spice" \
    ".option seed=1" ".temp [dict get $found temp]" ".param vdd=[dict get $found vdd]"

set text [join $lines "\n"]
if {[llength $argv] > 1} {
    set channel [open [lindex $argv 1] w]
    puts $channel $text
    close $channel
} else {
    puts $text
}
