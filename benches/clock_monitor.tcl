#!/usr/bin/env tclsh
# Usage: tclsh benches/clock_monitor.tcl ?--corners LIST? ?--duties LIST? ?--code N? ?--netlist FILE? ?--rundir DIR?

set bench clock_monitor
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]

# SETTINGS
set corners {tt ss_cold}
set duties {45 50 55}
set code 32
set netlist [file join $root build cells all.spice]
set rundir [file join $root build review l1]
foreach {option value} $argv {
    switch -- $option {
        --corners { set corners $value }
        --duties { set duties $value }
        --code { set code $value }
        --netlist { set netlist $value }
        --rundir { set rundir $value }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $code] || $code < 0 || $code > 63} {
    fail "DCA code must be an integer from 0 to 63, not '$code'"
}
set supplies {tt 1.8 ss_hot 1.71 ss_cold 1.71 ff_hot 1.89 ff_cold 1.89}
set netlist [file normalize [require_file $netlist]]
set rundir [file normalize $rundir]
set levels {}
foreach level {demux4 clock_path} {
    lappend levels [require_file [file join $root spice $level.spice]]
}
set limit_pct 0.1

# The monitor is sampled from 20 ns on, after the trees and the adjuster bias have settled.
# Each flip point is bracketed from the latch crossing and bisected 12 times, down to 0.1 ps
# (0.01 %). Note that ngspice passes the sampling instant to the source with six digits, which
# rounds it to 0.1 ps, so more steps gain nothing.
set settle 20e-9
set bracket_early 350e-12
set bracket_late 50e-12
set steps 12
set read_after 1.2e-9

# Writes the deck of one corner and one CK1G high time.
proc monitor_deck {path header vdd high} {
    global levels netlist code settle bracket_early bracket_late steps read_after
    set half [expr {$vdd / 2.0}]
    set cm [expr {$vdd - 0.35}]
    set lines [list "* clock path with the duty-cycle monitor, CK1G high [format %.1f [expr {$high * 1e12}]] ps, DCA code $code" \
        ".include $header" ".include $netlist"]
    foreach level $levels { lappend lines ".include $level" }
    lappend lines "" "* SUPPLIES" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd idca 100u" "" \
        "* CLOCKS" \
        "vck1g ck1g_source 0 pulse(0 $vdd 1n 50p 50p [format %.4gp [expr {$high * 1e12 - 50}]] 1n)" \
        "rck1g ck1g_source ck1g 50" \
        "vck250 ck250_source 0 pulse(0 $vdd 1n 50p 50p 1950p 4n)" "rck250 ck250_source ck250 50" \
        "* The sampling clock gives one edge at a time, placed by the control block below." \
        "vckasync ckasync_source 0 pulse(0 $vdd 1 20p 20p 900p 100n)" "rckasync ckasync_source ckasync 50" ""
    set controls {}
    foreach bit [dca_bits $code] { lappend controls [expr {$bit ? "vdd" : "vss"}] }
    lappend lines "* CLOCK PATH" \
        "xclock ck1g ck250 ckasync [join $controls { }] idca ph0 ph180 ld_even ld_odd dcm_q vdd vss clock_path" \
        "cw_ph0 ph0 vss 40f $ 200 um tree end to eight loads" "cw_ph180 ph180 vss 40f" \
        "cw_ld_even ld_even vss 20f" "cw_ld_odd ld_odd vss 20f" "cw_dcm_q dcm_q vss 5f" "" \
        "* TREE LOADS" \
        "vinp inp 0 [expr {$cm + 0.02}]" "vinn inn 0 [expr {$cm - 0.02}]" "vref ref 0 $cm"
    lappend lines {*}[tree_loads]

    # CONTROL
    # Each sample places one CKASYNC pulse at a phase of the 1 ns period in the first cycle that
    # leaves the sampler 0.9 ns of reset, and reads dcm_q 1.2 ns later, after the pulse. The pulse
    # is held high for 0.9 ns, because at ss_cold shorter pulses (0.25 and 0.5 ns) pulled the
    # reading 0.8 to 0.9 % low. The run pauses at the first step from 20 ps after the read
    # instant. The pause time is passed with six digits and can land before the read, and a
    # stop on time equal to it was passed over without a pause at tt.
    lappend lines "" ".control" "option noinit" "stop when time ge $settle" "tran 5p 200n" \
        "meas tran latch_up when v(xclock.dcm_high)=v(xclock.dcm_low) rise=last" \
        "meas tran latch_down when v(xclock.dcm_high)=v(xclock.dcm_low) fall=last" \
        "let now = $settle" "let period = 1n"
    foreach flip {up down} {
        lappend lines "let low_$flip = latch_$flip - $bracket_early" "let high_$flip = latch_$flip + $bracket_late" \
            "let low_$flip = low_$flip - period*floor(low_$flip/period)" "let high_$flip = low_$flip + $bracket_early + $bracket_late"
    }
    set sample {
        "let cycle = floor((now + 0.6n - phase)/period) + 1"
        "let at = cycle*period + phase"
        "set at = \"$&at\""
        "alter @vckasync[pulse] = [ 0 @VDD@ $at 20p 20p 900p 100n ]"
        "let now = at + @READ@"
        "let pause_time = now + 20p"
        "delete all"
        "stop when time ge $&pause_time"
        "resume"
        "let decision = -1"
        "meas tran decision find v(dcm_q) at=$&now"
        "if decision < -0.5"
        "  echo \"error: no decision at $&now\""
        "  quit 1"
        "end"
    }
    set sample [string map [list @VDD@ $vdd @READ@ $read_after] [join $sample "\n"]]
    # A rising flip decides 0 at its low end, a falling one decides 1.
    foreach flip {up down} first {0 1} {
        foreach end {low high} expect [list $first [expr {1 - $first}]] {
            lappend lines "let phase = ${end}_$flip" $sample \
                "let bit = decision gt $half" "if bit ne $expect" \
                "  echo \"error: the $flip flip is not inside its bracket\"" "  quit 1" "end"
        }
    }

    # The two flips are bisected in turn, so a slow drift of the clock path moves both alike.
    lappend lines "let step = 0" "while step < $steps"
    foreach flip {up down} first {0 1} {
        lappend lines "let phase = (low_$flip + high_$flip)/2" $sample \
            "let bit = decision gt $half" "if bit eq $first" "  let low_$flip = phase" "else" "  let high_$flip = phase" "end"
    }
    lappend lines "let step = step + 1" "end"
    foreach flip {up down} {
        lappend lines "let flip_$flip = (low_$flip + high_$flip)/2" "let width_$flip = high_$flip - low_$flip"
    }
    lappend lines "let reading = flip_down - flip_up" "let reading = 100*(reading - period*floor(reading/period))/period" \
        "let width = 100*width_up/period" "if width_down gt width_up" "  let width = 100*width_down/period" "end" \
        "echo \"figure reading_pct \$&reading\"" "echo \"figure resolution_pct \$&width\""

    # Rising-edge spacing at the slicer clock pins over the last ten sampled cycles, where the
    # bisection takes its finest steps, with its spread there and its drift over the whole
    # sampling.
    lappend lines "let cycles = floor((now - $settle)/period) - 1" "let total = 0" "let counted = 0" \
        "let least = 100" "let most = 0" "let first = 0" "let last = 0" \
        "let index = 0" "while index < cycles" \
        "  let from = $settle + index*period" \
        "  meas tran rise0 when v(ph0)=$half rise=1 td=\$&from" \
        "  meas tran rise180 when v(ph180)=$half rise=1 td=\$&rise0" \
        "  let spacing = 100*(rise180 - rise0)/period" \
        "  if index eq 0" "    let first = spacing" "  end" "  let last = spacing" \
        "  if index ge cycles - 10" \
        "    let total = total + spacing" "    let counted = counted + 1" \
        "    if spacing lt least" "      let least = spacing" "    end" \
        "    if spacing gt most" "      let most = spacing" "    end" \
        "  end" \
        "  let index = index + 1" "end" \
        "let mean = total/counted" "let spread = most - least" "let drift = last - first" \
        "echo \"figure spacing_pct \$&mean\"" "echo \"figure spacing_spread_pct \$&spread\"" \
        "echo \"figure spacing_drift_pct \$&drift\"" \
        "echo \"figure cycles \$&cycles\"" "quit 0" ".endc" ".end"
    write_file $path [join $lines "\n"]
}

# RUNS
# Each corner starts with the requested spacing nearest 50 % as its CK1G duty. Later inputs
# step from that run by the spacing still missing over the gain of the adjuster, taken from the
# runs so far. The gain is 1.4 at tt and 1.9 at ss_cold, so a fixed offset put a 45 % target
# at 42.4 % (tt) and 37.0 % (ss_cold).
file mkdir $rundir
set rows {}
set total_cpu 0.0
foreach corner $corners {
    if {![dict exists $supplies $corner]} { fail "no supply for corner '$corner'" }
    set vdd [dict get $supplies $corner]
    set header [require_file [file join $root build corners $corner.spice]]
    set first {}
    set gain 1.0
    foreach duty [lsort -real -command {apply {{a b} {expr {abs($a - 50) < abs($b - 50) ? -1 : 1}}}} $duties] {
        if {$first eq {}} {
            set input $duty
        } else {
            lassign $first first_input first_spacing
            set input [expr {$first_input + ($duty - $first_spacing) / $gain}]
        }
        if {$input < 35 || $input > 65} { fail "$corner: a $duty % spacing needs a CK1G duty of $input %" }
        set name [format "%s_%s" $corner [string map {. p} $duty]]
        set deck [file join $rundir $name.sp]
        monitor_deck $deck $header $vdd [expr {$input * 1e-11}]
        set log [file join $rundir $name.log]
        set cpu [run_ngspice $deck $log]
        set total_cpu [expr {$total_cpu + $cpu}]
        set text [read_file $log]
        set values [dict create]
        foreach line [split $text "\n"] {
            if {[regexp {^figure (\w+) ([-+0-9.eE]+)\s*$} $line -> key value]} { dict set values $key $value }
        }
        foreach key {reading_pct resolution_pct spacing_pct spacing_spread_pct spacing_drift_pct cycles} {
            if {![dict exists $values $key]} { fail "$name gave no $key (see $log)" }
        }
        set spacing [dict get $values spacing_pct]
        if {$first eq {}} {
            set first [list $input $spacing]
        } elseif {abs($input - $first_input) > 0.2} {
            set gain [expr {($spacing - $first_spacing) / ($input - $first_input)}]
            if {$gain < 0.2 || $gain > 5} { fail [format "%s: the adjuster gain came out at %.2f" $corner $gain] }
        }
        lappend rows [list $corner $input $spacing [dict get $values reading_pct] [dict get $values spacing_spread_pct] [dict get $values spacing_drift_pct] $cpu]
        puts [format "%s: spacing %.3f %%, reading %.3f %%, cpu %.1f s" $name $spacing [dict get $values reading_pct] $cpu]
    }
}

# TABLE
puts [format "%-8s %10s %12s %12s %10s %10s %10s %8s" corner ck1g_pct spacing_pct reading_pct diff_pct spread_pct drift_pct cpu_s]
set worst 0.0
foreach row $rows {
    lassign $row corner input spacing reading spread drift cpu
    set difference [expr {$reading - $spacing}]
    if {abs($difference) > abs($worst)} { set worst $difference }
    puts [format "%-8s %10.2f %12.3f %12.3f %+10.3f %10.3f %+10.3f %8.1f" $corner $input $spacing $reading $difference $spread $drift $cpu]
}
puts [format "largest_disagreement_pct = %.3f" $worst]
puts [format "cpu_s = %.1f" $total_cpu]
if {abs($worst) > $limit_pct} {
    puts stderr [format "%s: the monitor misses the spacing by %.3f %%, more than %.1f %%" $bench $worst $limit_pct]
    exit 1
}
