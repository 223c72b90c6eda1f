#!/usr/bin/env tclsh
# Usage: tclsh benches/crossed.tcl ?--corners LIST? ?--benches LIST? ?--jobs N? ?--rst FILE?

set bench crossed
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]
cd $root

# SETTINGS
set benches {rx_term ctle_ac clock_delay review_r1 dca slicer_char}
set corners {}
set jobs 2
set rst {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --corners { incr index; set corners [lindex $argv $index] }
        --benches { incr index; set benches [lindex $argv $index] }
        --jobs { incr index; set jobs [lindex $argv $index] }
        --rst { incr index; set rst [lindex $argv $index] }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    fail "--jobs must be 1 or 2, since the machine is shared"
}
foreach name $benches {
    if {$name ni {rx_term ctle_ac clock_delay review_r1 dca slicer_char}} {
        fail "no bench named '$name'"
    }
}

# CROSSINGS
set table [file join $root benches crossed_corners.txt]
set supplies [dict create]
foreach line [split [read_file [require_file $table]] "\n"] {
    set line [string trim $line]
    if {$line eq {} || [string match {#*} $line]} { continue }
    dict set supplies [lindex $line 0] [lindex $line 3]
}
if {$corners eq {}} { set corners [dict keys $supplies] }
foreach corner $corners {
    if {![dict exists $supplies $corner]} { fail "no crossing '$corner' in $table" }
    require_file [file join $root build corners $corner.spice]
}
set netlist [require_file [file join $root build cells all.spice]]

# JOBS
set work [file join $root build crossed]
set outputs [file join $work out]
file mkdir $outputs

proc command {name corner} {
    global root work netlist supplies
    set environment [list REVIEW_DIR=[file join $work review] \
        SIGNOFF_HEADER=[file join $root build corners $corner.spice] SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=[file join $work $name $corner] SIGNOFF_VDD=[dict get $supplies $corner]]
    switch -- $name {
        rx_term - ctle_ac - slicer_char { set line [list tclsh benches/$name.tcl $corner] }
        clock_delay - dca { set line [list tclsh benches/$name.tcl] }
        review_r1 {
            set line [list tclsh benches/review_r1.tcl --corners $corner --codes 32 \
                --netlist $netlist --rundir [file join $work review_r1 $corner]]
        }
    }
    return [list env {*}$environment {*}$line]
}

# Each job runs under its own bash, whose times line gives the CPU of the bench and every
# ngspice it waited for.
proc start {name corner} {
    global outputs running
    set stem [file join $outputs ${name}_$corner]
    set hashes {}
    foreach cell [lsort [glob [file join $::root cells *.sch]]] {
        lappend hashes "[file tail $cell] [exec git -C $::root hash-object $cell]"
    }
    write_file $stem.cells "[join $hashes \n]\n"
    file delete -force $stem.cpu
    set script {"${@:3}" > "$1" 2>&1; status=$?; { echo "status = $status"; times; } > "$2"}
    set channel [open "|[list bash -c $script bash $stem.txt $stem.cpu {*}[command $name $corner]]" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $name $corner]
    dict set running $channel [clock seconds]
    puts stderr "started $name at $corner"
}

proc finish {channel name corner} {
    global running done
    read $channel
    if {![eof $channel]} { return }
    catch {close $channel}
    set stem [file join $::outputs ${name}_$corner]
    set text [read_file [require_file $stem.cpu]]
    set children [lindex [split [string trim $text] "\n"] end]
    if {![regexp -line {^status = (\d+)} $text -> status] ||
        ![regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$} $children -> um us sm ss]} {
        fail "no status or CPU time for $name at $corner"
    }
    set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
    write_file $stem.cpu "status = $status\ncpu_s = [format %.1f $cpu]\n"
    puts stderr [format "finished %s at %s, status %d, %.0f CPU s" $name $corner $status $cpu]
    dict unset running $channel
    incr done
}

set queue {}
foreach name $benches {
    foreach corner $corners { lappend queue [list $name $corner] }
}
set running [dict create]
set done 0
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        start {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# TABLE
set arguments [list meas.crossed --outputs $outputs --table $table --corners {*}$corners --benches {*}$benches]
if {$rst ne {}} { lappend arguments --rst [file normalize $rst] }
set command [list env PYTHONPATH=[file join $root benches] python3 -m {*}$arguments]
exit [catch {exec {*}$command >@ stdout 2>@ stderr}]
