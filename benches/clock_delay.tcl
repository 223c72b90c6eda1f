#!/usr/bin/env tclsh
# Usage: tclsh benches/clock_delay.tcl ?--code N?
# Needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, as signoff sets them.

set bench clock_delay
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]

# SETTINGS
set code 32
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --code { incr index; set code [lindex $argv $index] }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $code] || $code < 0 || $code > 63} {
    fail "DCA code must be an integer from 0 to 63, not '$code'"
}
set header [file normalize [require_file [require_env SIGNOFF_HEADER]]]
set netlist [file normalize [require_file [require_env SIGNOFF_NETLIST]]]
set rundir [file normalize [require_env SIGNOFF_DIR]]
set vdd [require_env SIGNOFF_VDD]
if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}
file mkdir $rundir
set levels {}
foreach level {demux4 clock_path} {
    lappend levels [require_file [file join $root spice $level.spice]]
}

# The measured edge is the fifth after the clocks start, well past the first cycles.
set first_edge 1e-9
set edge 5
set tstop 9e-9
set cm [expr {$vdd - 0.35}]

# DECK
set lines [list "* clock path delays, DCA code $code" ".include $header" ".include $netlist"]
foreach level $levels { lappend lines ".include $level" }
lappend lines "" "* SUPPLIES" \
    "vclk vdd_clk 0 $vdd" "vload vdd 0 $vdd" "vss vss 0 0" "" \
    "* CLOCKS" \
    "vck1g ck1g_source 0 pulse(0 $vdd $first_edge 50p 50p 450p 1n)" \
    "rck1g ck1g_source ck1g 50" \
    "vck250 ck250_source 0 pulse(0 $vdd $first_edge 50p 50p 1950p 4n)" \
    "rck250 ck250_source ck250 50" \
    "vckasync ckasync_source 0 pulse(0 $vdd 3.3n 50p 50p 5.259017n 10.618034n)" \
    "rckasync ckasync_source ckasync 50" "" \
    "* CONTROLS" "iref vdd idca 100u"
set bits [dca_bits $code]
set ctl {}
for {set bit 0} {$bit < 64} {incr bit} {
    lappend lines "vctl$bit ctl$bit 0 [expr {[lindex $bits $bit] ? $vdd : 0}]"
    lappend ctl ctl$bit
}
lappend lines "" "* CLOCK PATH" \
    "xclock ck1g ck250 ckasync [join $ctl { }] idca ph0 ph180 ld_even ld_odd dcm_q vdd_clk vss clock_path" \
    "cw_ph0 ph0 vss 40f" "cw_ph180 ph180 vss 40f" "cw_ld_even ld_even vss 20f" "cw_ld_odd ld_odd vss 20f" \
    "cdcm_q dcm_q vss 5f" "" \
    "* SLICER INPUTS" \
    "vinp inp 0 [expr {$cm + 0.02}]" "vinn inn 0 [expr {$cm - 0.02}]" "vref ref 0 $cm" "" \
    "* TREE LOADS"
lappend lines {*}[tree_loads]
set wave [file join $rundir clock_delay.txt]
set v10 [expr {0.1 * $vdd}]
set v50 [expr {0.5 * $vdd}]
set v90 [expr {0.9 * $vdd}]
lappend lines "" ".control" "set num_threads=1" "option noinit" \
    "tran 10p $tstop" \
    "meas tran t_ck1g when v(ck1g)=$v50 rise=$edge" \
        "meas tran t_ph0 when v(ph0)=$v50 rise=$edge" \
        "meas tran t_ph0_fall when v(ph0)=$v50 fall=1 td=\$&t_ph0" \
    "meas tran t_ph180 when v(ph180)=$v50 rise=1 td=\$&t_ph0" \
    "meas tran t_sample0 when v(xclock.sample0)=$v50 rise=$edge" \
    "meas tran t_ck250 when v(ck250)=$v50 rise=2" \
    "meas tran t_ck250_pin when v(xclock.ck250_buf)=$v50 rise=2" \
    "meas tran ph0_rise trig v(ph0) val=$v10 rise=$edge targ v(ph0) val=$v90 rise=$edge" \
    "meas tran ph0_fall trig v(ph0) val=$v90 fall=$edge targ v(ph0) val=$v10 fall=$edge" \
    "meas tran ph180_rise trig v(ph180) val=$v10 rise=$edge targ v(ph180) val=$v90 rise=$edge" \
    "meas tran ph180_fall trig v(ph180) val=$v90 fall=$edge targ v(ph180) val=$v10 fall=$edge" \
    "meas tran q_clk avg i(vclk) from=4n to=8n" \
    "let ph0_delay = (t_ph0 - t_ck1g) * 1e9" \
    "let ph180_delay = (t_ph180 - t_ck1g) * 1e9" \
    "let ck250_delay = (t_ck250_pin - t_ck250) * 1e9" \
    "let retimer_delay = (t_sample0 - t_ck1g) * 1e9" \
    "let x_unwrapped = retimer_delay - ck250_delay" \
    "let x_wrapped = x_unwrapped - floor(x_unwrapped)" \
    "let high_time = (t_ph180 - t_ph0) * 1e9" \
    "let high_time_ph0 = (t_ph0_fall - t_ph0) * 1e9" \
    "let split_skew = (t_ph180 - t_ph0_fall) * 1e12" \
    "let power_mw = -q_clk * $vdd * 1e3" \
    "let ph0_rise_ps = ph0_rise * 1e12" "let ph0_fall_ps = ph0_fall * 1e12" \
    "let ph180_rise_ps = ph180_rise * 1e12" "let ph180_fall_ps = ph180_fall * 1e12" \
    "echo \"figure ph0_delay_ns \$&ph0_delay\"" \
    "echo \"figure ph180_delay_ns \$&ph180_delay\"" \
    "echo \"figure retimer_clock_delay_ns \$&retimer_delay\"" \
    "echo \"figure ck250_delay_ns \$&ck250_delay\"" \
    "echo \"figure x_unwrapped_ns \$&x_unwrapped\"" \
    "echo \"figure x_ns \$&x_wrapped\"" \
    "echo \"figure high_time_ns \$&high_time\"" \
    "echo \"figure ph0_high_ns \$&high_time_ph0\"" \
    "echo \"figure split_skew_ps \$&split_skew\"" \
    "echo \"figure ph0_rise_ps \$&ph0_rise_ps\"" \
    "echo \"figure ph0_fall_ps \$&ph0_fall_ps\"" \
    "echo \"figure ph180_rise_ps \$&ph180_rise_ps\"" \
    "echo \"figure ph180_fall_ps \$&ph180_fall_ps\"" \
    "echo \"figure clock_path_power_mw \$&power_mw\"" \
    "quit" ".endc" ".end"
set deck [file join $rundir clock_delay.sp]
write_file $deck [join $lines "\n"]
set cpu [run_ngspice $deck [file join $rundir clock_delay.log]]
set log [read_file [file join $rundir clock_delay.log]]

# FIGURES
set order {}
set values [dict create]
foreach line [split $log "\n"] {
    if {[regexp {^figure (\w+) ([-+0-9.eE]+)\s*$} $line -> name value]} {
        lappend order $name
        dict set values $name $value
    }
}
foreach name {ph0_delay_ns ph180_delay_ns retimer_clock_delay_ns ck250_delay_ns x_unwrapped_ns x_ns high_time_ns ph0_high_ns split_skew_ps ph0_rise_ps ph0_fall_ps ph180_rise_ps ph180_fall_ps clock_path_power_mw} {
    if {![dict exists $values $name]} {
        fail "the deck gave no $name (see [file join $rundir clock_delay.log])"
    }
}
foreach name $order {
    puts [format "%s = %.4f" $name [dict get $values $name]]
}
puts [format "cpu_s = %.1f" $cpu]
