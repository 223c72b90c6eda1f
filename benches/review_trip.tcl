#!/usr/bin/env tclsh
# Usage: tclsh benches/review_trip.tcl CORNER E_UP E_MID E_LO E_ERR O_UP O_MID O_LO
#            ?--slot NAME? ?--low V? ?--high V? ?--steps N? ?--rundir DIR?
# Run from the project's root after `make build/corners/CORNER.spice build/cells/all.spice`.

set bench review_trip
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] char_trip.tcl]
set char_slicers {e_up e_mid e_lo e_err o_up o_mid o_lo}

proc usage {} {
    fail "usage: tclsh benches/review_trip.tcl CORNER E_UP E_MID E_LO E_ERR O_UP O_MID O_LO ?--slot NAME? ?--low V? ?--high V? ?--steps N? ?--rundir DIR?"
}

proc bits {code} {
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} { lappend bits [expr {($code >> $bit) & 1}] }
    return $bits
}

# ARGUMENTS
if {[llength $argv] < 8} { usage }
set corner [lindex $argv 0]
set codes [dict create]
foreach slot $char_slicers value [lrange $argv 1 7] {
    if {![string is integer -strict $value] || $value < 0 || $value > 255} {
        fail "code '$value' for $slot is not 0 to 255"
    }
    dict set codes $slot $value
}
set options [dict create --slot e_up --low 0.0 --high 0.8 --steps 12 --rundir [file join build review_trip $corner]]
foreach {name value} [lrange $argv 8 end] {
    if {![dict exists $options $name] || $value eq ""} { usage }
    dict set options $name $value
}
set slot [dict get $options --slot]
if {[lsearch -exact {e_up e_mid e_lo e_err} $slot] < 0} {
    fail "--slot must be an even slicer (e_up, e_mid, e_lo or e_err), not '$slot'"
}
set low [dict get $options --low]
set high [dict get $options --high]
set steps [dict get $options --steps]
if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
    fail "--low and --high must be numbers with low below high"
}
if {![string is integer -strict $steps] || $steps < 1 || $steps > 20} {
    fail "--steps must be 1 to 20"
}

# The supply comes from the corner's own row in the locked limits.
set vdd ""
set name ""
foreach line [split [read_file [require_file [file join $root signoff jacova.limits.toml]]] "\n"] {
    if {[regexp {^\[\[corner\]\]} $line]} { set name "" }
    regexp {^name\s*=\s*"([^"]+)"} $line -> name
    if {$name eq $corner && [regexp {^vdd\s*=\s*([0-9.]+)} $line -> value]} { set vdd $value }
}
if {$vdd eq ""} { fail "no corner '$corner' with a supply in signoff/jacova.limits.toml" }
set header [require_file [file normalize [file join $root build corners $corner.spice]]]
set netlist [require_file [file normalize [file join $root build cells all.spice]]]
set rundir [file normalize [dict get $options --rundir]]
file mkdir $rundir

# FRONT END
# The line is driven by a differential DC source, as the far end holds a level, and the
# slicers sit on the CTLE output as spice/rx_lane.spice wires them. Every step restarts from
# the operating point and reads the third decision, so the slicer decides twice at the same
# input before the one that counts.
set half [expr {$vdd / 2.0}]
set lines [list "* Jacova review: one slicer's trip point on the lane's front end, driven from the line" \
    ".include \"$header\"" ".include \"$netlist\"" ".include \"[require_file [file join $root spice rx_slicer.spice]]\"" "" \
    {*}[char_trip_front_end $vdd {"vline_p line_p 0 dc 1.2" "vline_n line_n 0 dc 1.2" "rline_p line_p pad_p 50" "rline_n line_n pad_n 50"}] \
    "" "* SLICERS"]
set index 0
foreach name $char_slicers {
    set nets {}
    foreach bit [bits [dict get $codes $name]] {
        lappend lines "vbit_${name}_[llength $nets] bit_${name}_[llength $nets] 0 [expr {$bit ? $vdd : 0}]"
        lappend nets bit_${name}_[llength $nets]
    }
    set clock [expr {[string index $name 0] eq "e" ? "ph0" : "ph180"}]
    lappend lines "xs_$name ctle_p ctle_n $clock [join $nets { }] idac$index s_$name sb_$name vdd vss rx_slicer" \
        "cw_idac$index idac$index vss 10f" "cw_s_$name s_$name vss 4f" \
        "xshift_$name s_$name $clock shift_$name vdd vss tspc_dff"
    incr index
}

# BISECTION
lappend lines "" ".control" "let low = $low" "let high = $high" "let step = 0" \
    "let output_low = 0" "let output_high = 0" "while step < $steps" "  let line = (low + high)/2" \
    "  alter @vline_p\[dc\] = 1.2 + line/2" "  alter @vline_n\[dc\] = 1.2 - line/2" \
    "  tran 20p 3.7n" "  meas tran edge when v(ph0)=$half rise=3" \
    "  let before = edge - 40e-12" "  let after = edge + 900e-12" \
    "  set before = \"\$&before\"" "  set after = \"\$&after\"" \
    "  let difference = v(ctle_p) - v(ctle_n)" \
    "  meas tran output find difference at=\$before" "  meas tran decision find v(s_$slot) at=\$after" \
    "  echo \"review_step \$&step line \$&line output \$&output decision \$&decision\"" \
    "  if decision > $half" "    let high = line" "    let output_high = output" \
    "  else" "    let low = line" "    let output_low = output" "  end" \
    "  destroy all" "  let step = step + 1" "end" \
    "echo \"review_trip $slot line \$&low \$&high output \$&output_low \$&output_high\"" \
    "quit 0" ".endc" ".end"
set deck [file join $rundir review_trip.sp]
write_file $deck [join $lines "\n"]
set cpu [run_ngspice $deck [file join $rundir review_trip.log]]

# RESULT
set text [read_file [file join $rundir review_trip.log]]
if {![regexp -line {^review_trip \S+ line (\S+) (\S+) output (\S+) (\S+)$} $text -> line_low line_high output_low output_high]} {
    fail "review_trip.sp printed no result (see [file join $rundir review_trip.log])"
}
if {$line_low == $low || $line_high == $high} {
    fail "the trip point of $slot lies outside the line bracket $low to $high V"
}
puts [format "%s trip %.3f mV at the CTLE output (%.3f to %.3f), line %.2f mV, codes %s" $slot \
    [expr {500.0 * ($output_low + $output_high)}] [expr {1e3 * $output_low}] [expr {1e3 * $output_high}] \
    [expr {500.0 * ($line_low + $line_high)}] [join [dict values $codes] /]]
puts [format "cpu_review_trip_s = %.1f" $cpu]
