#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set slicers {e_up e_mid e_lo e_err o_up o_mid o_lo}
set probe_level 0.1          ;# far-end open-circuit level that gives the CTLE's gain, V
set gain_codes 16            ;# the gain bisection aims this many codes above the trip code
set gain_reach 7             ;# codes the gain bisection can move from its start
set ramp_half_mv 15.0        ;# residual ramp either side of the zero-input level, at the slicer input
set ramp_start_ns 1.5        ;# the clocks start a nanosecond before the ramp
set ramp_ns 12.0             ;# each way, 2.5 mV a decision on each phase

set bench offset
source [file join $root benches lib.tcl]

# ENVIRONMENT
set header [file normalize [require_file [require_env SIGNOFF_HEADER]]]
set netlist [file normalize [require_file [require_env SIGNOFF_NETLIST]]]
set work [file normalize [require_env SIGNOFF_DIR]]
set vdd [require_env SIGNOFF_VDD]
if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}

# The far end idles at this differential level into a matched load while the trim runs.
set idle_mv 0.0
if {[info exists env(SIGNOFF_IDLE_MV)] && $env(SIGNOFF_IDLE_MV) ne ""} {
    set idle_mv $env(SIGNOFF_IDLE_MV)
    if {![string is double -strict $idle_mv] || abs($idle_mv) > 100.0} {
        fail "SIGNOFF_IDLE_MV '$idle_mv' is not a level of -100 to 100 mV"
    }
}
set idle_level [expr {2.0 * $idle_mv / 1000.0}]

set cells [read_file $netlist]
foreach cell {rx_pad rx_term ctle bias slicer thr_dac sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_4} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells]} {
        fail "$netlist holds no .subckt $cell"
    }
}
set rx_slicer [require_file [file join $root spice rx_slicer.spice]]
set channel [require_file [file join $root build channel channel.spice]]
if {![regexp -nocase -line {^\s*\.subckt\s+static_channel\s} [read_file $channel]]} {
    fail "$channel holds no .subckt static_channel"
}
set logic [file join $root build logic jacova_tb]
if {![file executable $logic]} {
    fail "missing $logic (make logic)"
}
file mkdir $work
set steps [file join $work steps.txt]
set tables [file join $work tables]
set wave [file join $work residual.txt]
set trip_figures [file join $work trip_figures.txt]
set logic_log [file join $work logic.log]
set residual_script [file join $work residual.ngs]
set trim_failure [file join $work trim_failed.txt]
set env(PYTHONPATH) [file join $root benches]
set env(OPENBLAS_NUM_THREADS) 1
set env(OMP_NUM_THREADS) 1

# DECK
proc write_deck {name codes span phi0_ns control} {
    set lines {}
    foreach slicer $::slicers code $codes {
        lappend lines "vcode_$slicer code_$slicer 0 dc $code"
        for {set bit 0} {$bit < 8} {incr bit} {
            set weight [expr {1 << $bit}]
            lappend lines "bd_${slicer}_$bit dac_${slicer}_$bit 0 v = $::vdd*(floor((v(code_$slicer)+0.5)/$weight) - 2*floor((v(code_$slicer)+0.5)/[expr {2 * $weight}]))"
        }
    }
    set map [list @HEADER@ $::header @NETLIST@ $::netlist @RX_SLICER@ $::rx_slicer @CHANNEL@ $::channel \
        @RAMP@ [format "0 -1 %.3fn -1 %.3fn 1 %.3fn -1" $::ramp_start_ns [expr {$::ramp_start_ns + $::ramp_ns}] \
            [expr {$::ramp_start_ns + 2 * $::ramp_ns}]] \
        @SPAN@ [format %.9g $span] @PHI0@ [format %.3fn $phi0_ns] @PHI180@ [format %.3fn [expr {$phi0_ns + 0.5}]] \
        @CODES@ [join $lines "\n"] @CONTROL@ [join $control "\n"]]
    set text [string map $map [read_file [require_file [file join $::root benches offset.sp]]]]
    if {[regexp {@[A-Z0-9_]+@} $text placeholder]} {
        fail "offset.sp: $placeholder left unfilled"
    }
    set deck [file join $::work $name.sp]
    write_file $deck $text
    return $deck
}

proc control_head {saved} {
    return [list ".control" "option numdgt=9" "option klu" \
        "option vntol=1e-4" "save [join $saved { }]"]
}

# One bisection of the seven codes from the vectors start_SLICER, a decision a step. Each step
# starts from the operating point at its codes, because a code step takes the DAC's output
# filter several 7 ns time constants, and clocks each phase once, phi180 after phi0 as in the
# lane. Every step appends `tag step ctle codes... dacs... decisions...` to the steps file,
# with the CTLE output and each DAC's refp - refn at the operating point. The trip run also
# sums each DAC's line and keeps the idle CTLE output for the gain plan.
proc bisection_lines {tag first_step decisions {fit 0}} {
    set half [expr {$::vdd / 2.0}]
    set lines {}
    foreach slicer $::slicers { lappend lines "let trial_$slicer = start_$slicer" }
    lappend lines "let step = $first_step" "let n = 0" "while n < $decisions"
    foreach slicer $::slicers { lappend lines "  alter @vcode_$slicer\[dc\] = trial_$slicer" }
    lappend lines "  tran 10p 1.32n" "  let ctle = v(ctle_p)\[0\] - v(ctle_n)\[0\]" "  set ctle_value = \"\$&ctle\""
    set codes {}
    set dacs {}
    set decisions_out {}
    foreach slicer $::slicers {
        set at [expr {[string index $slicer 0] eq "e" ? "1.1n" : "1.3n"}]
        lappend lines "  let dac_$slicer = v(xs_$slicer.refp)\[0\] - v(xs_$slicer.refn)\[0\]" \
            "  set dac_value_$slicer = \"\$&dac_$slicer\"" \
            "  meas tran q_$slicer find v(s_$slicer) at=$at" "  set q_$slicer = \"\$&q_$slicer\""
        lappend codes "\$&trial_$slicer"
        lappend dacs "\$&dac_$slicer"
        lappend decisions_out "\$&q_$slicer"
    }
    lappend lines "  echo $tag \$&n \$&ctle [join $codes { }] [join $dacs { }] [join $decisions_out { }] >> $::steps" \
        "  setplot const"
    if {$fit} {
        lappend lines "  if n = 0" "    let idle_ctle = \$ctle_value" "  end"
        foreach slicer $::slicers {
            lappend lines "  let x = trial_$slicer - 128" "  let y = \$dac_value_$slicer" \
                "  let sum_x_$slicer = sum_x_$slicer + x" "  let sum_y_$slicer = sum_y_$slicer + y" \
                "  let sum_xx_$slicer = sum_xx_$slicer + x*x" "  let sum_xy_$slicer = sum_xy_$slicer + x*y"
        }
    }
    lappend lines "  if n < [expr {$decisions - 1}]"
    foreach slicer $::slicers {
        lappend lines "    if \$q_$slicer > $half" "      let trial_$slicer = trial_$slicer + step" "    else" \
            "      let trial_$slicer = trial_$slicer - step" "    end"
    }
    lappend lines "  end" "  let step = step/2" "  let n = n + 1" "end"
    return $lines
}

proc level_lines {tag} {
    return [list "op" "let ctle = v(ctle_p) - v(ctle_n)" "set ctle_value = \"\$&ctle\"" \
        "echo $tag \$&ctle >> $::steps" "setplot const" "let ${tag}_ctle = \$ctle_value"]
}

# Far-end level and start codes that place each slicer's trip about gain_codes codes up, from
# the DAC lines' mean slope and the CTLE gain. meas.offset repeats this and checks it.
proc plan_lines {} {
    set half [expr {$::vdd / 2.0}]
    set count 8
    set lines {}
    set slopes {}
    foreach slicer $::slicers {
        lappend lines "let slope_$slicer = ($count*sum_xy_$slicer - sum_x_$slicer*sum_y_$slicer)/($count*sum_xx_$slicer - sum_x_$slicer*sum_x_$slicer)" \
            "if \$q_$slicer > $half" "  let start_$slicer = trial_$slicer + $::gain_codes" "else" \
            "  let start_$slicer = trial_$slicer - 1 + $::gain_codes" "end" \
            "if start_$slicer < [expr {$::gain_reach + 1}]" "  let start_$slicer = [expr {$::gain_reach + 1}]" "end" \
            "if start_$slicer > [expr {255 - $::gain_reach}]" "  let start_$slicer = [expr {255 - $::gain_reach}]" "end"
        lappend slopes slope_$slicer
    }
    set starts [lmap slicer $::slicers { string cat "\$&start_$slicer" }]
    lappend lines "let slope = ([join $slopes { + }])/[llength $::slicers]" \
        "let gain_level = (idle_ctle + $::gain_codes*slope - zero_ctle)*$::probe_level/(probe_ctle - zero_ctle)" \
        "echo plan \$&gain_level [join $starts { }] >> $::steps"
    return $lines
}

proc quit_lines {} {
    return [list "quit 0" ".endc"]
}

# Runs a command with its output in log and returns whether it failed and the CPU seconds of it
# and its children, from bash's times.
proc timed {log args} {
    set script {log=$1; shift; cd "$(dirname "$log")" && "$@" > "$log" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec bash -c $script bash $log {*}$args} message]
    set times [lsearch -all -inline -regexp [split $message "\n"] {^\d+m[0-9.]+s\s+\d+m[0-9.]+s$}]
    return [list $failed [children_cpu [join $times "\n"] [lindex $args 0]] $message]
}

# A deck that ngspice ends abnormally fails the bench with the crash named, because a corrupt
# heap can also show as a failed time point.
proc ngspice_problem {failed text message} {
    if {$failed} {
        set problem "ngspice exited abnormally"
        foreach line [split "$text\n$message" "\n"] {
            if {[regexp {corrupted|free\(\)|Segmentation|Aborted|double free} $line]} { set problem [string trim $line] }
        }
        return $problem
    }
    foreach pattern {{Error} {error:} {Timestep too small} {singular matrix} {simulation(s) aborted}} {
        if {[string first $pattern $text] >= 0} {
            return "ngspice reported '$pattern'"
        }
    }
    return ""
}

# Runs one deck on one thread with its log beside it, and returns its CPU seconds.
proc simulate {deck} {
    set log [file rootname $deck].log
    write_file [file join [file dirname $deck] .spiceinit] "set num_threads=1\n"
    lassign [timed $log ngspice -b $deck] failed cpu message
    if {[file exists $::trim_failure]} {
        fail "[string trim [read_file $::trim_failure]] (see $log)"
    }
    set problem [ngspice_problem $failed [read_file $log] $message]
    if {$problem ne ""} {
        fail "$problem on $deck after [format %.1f $cpu] CPU s (see $log)"
    }
    return $cpu
}

# RESIDUAL
# The codes found are held, the short is off and the far end ramps slowly up through zero and
# back, so each slicer flips once each way. The slicer keeps some memory of its last decision,
# so its offset is the midpoint of the two trips. The channel has no line delay here, so the
# clocks start a nanosecond before the ramp.
set clock_start_ns [expr {$ramp_start_ns - 1.0}]
set turn_ns [expr {$ramp_start_ns + $ramp_ns}]
set stop_ns [expr {$turn_ns + $ramp_ns + 1.5}]
set columns {v(ph0) v(ph180) v(ctle_p) v(ctle_n)}
foreach slicer $slicers { lappend columns v(s_$slicer) }

# The clock pulses repeat those of offset.sp with a later start.
proc residual_lines {codes span} {
    set lines [list "*ng_script" ".control" "alter @vshort\[dc\] = 0" "alter @vlevel\[dc\] = 0" \
        [format "alter @vspan\[dc\] = %.9g" $span]]
    foreach slicer $::slicers code $codes {
        lappend lines "alter @vcode_$slicer\[dc\] = $code"
    }
    foreach source {vck0 vck180} delay [list $::clock_start_ns [expr {$::clock_start_ns + 0.5}]] {
        lappend lines [format "alter @$source\[pulse\] = \[ 0 %s %.3fn 50p 50p 450p 1n \]" $::vdd $delay]
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" [format "tran 10p %.3fn" $::stop_ns] \
        "wrdata $::wave [join $::columns { }]" ".endc"
    return $lines
}

# TRIM ON THE MODEL
# ngspice runs this step between the gain bisection and the ramp with --trim: model tables from
# the trip points, the logic's TRIM on them, and the residual script at the codes it found.
proc trim_step {} {
    if {[catch {exec python3 -m meas.offset tables $::steps --tables $::tables --vdd $::vdd \
            --probe-level $::probe_level --half-mv $::ramp_half_mv > $::trip_figures 2>@1}]} {
        fail "the model tables: [last_line $::trip_figures]"
    }
    set found [figures [read_file $::trip_figures]]
    if {![dict exists $found ramp_span_mv]} {
        fail "no ramp span in $::trip_figures"
    }
    if {[catch {exec $::logic +tables=$::tables +case=offset_trim +flow=trim +seed=1 > $::logic_log 2>@1}]} {
        fail "the TRIM run on the model failed: [last_line $::logic_log]"
    }
    set result [dict merge {state {} cause {}} [figures [read_file $::logic_log]]]
    if {[dict get $result state] ne "3" || [dict get $result cause] ne "0"} {
        fail "the logic did not end waiting for data after TRIM (see $::logic_log)"
    }
    set codes {}
    foreach slicer $::slicers {
        set code [expr {[dict exists $result trim_$slicer] ? [dict get $result trim_$slicer] : ""}]
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            fail "no trim code for $slicer from 0 to 255 in $::logic_log"
        }
        lappend codes $code
    }
    write_file $::residual_script "[join [residual_lines $codes [expr {[dict get $found ramp_span_mv] / 1000.0}]] "\n"]\n"
}

proc last_line {path} {
    return [lindex [split [string trim [read_file $path]] "\n"] end]
}

if {$argv eq "--trim"} {
    # A failure here leaves no residual script, so ngspice runs no ramp, and the bench reports
    # the message that this step leaves behind.
    proc fail {message} {
        write_file $::trim_failure "$message\n"
        puts stderr "$::bench: $message"
        exit 1
    }
    trim_step
    exit 0
}
foreach path [list $steps $tables $wave $trip_figures $logic_log $residual_script $trim_failure] {
    file delete -force $path
}
if {[regexp {\s} $root]} {
    fail "ngspice's shell command cannot take the path $root"
}

# TRIP POINTS, SLICER GAIN, TRIM AND RESIDUAL
# One ngspice process reads the deck once, bisects, calls this script for the trim, and runs the
# ramp that the trim step wrote.
set saved $columns
foreach slicer $slicers { lappend saved v(xs_$slicer.refp) v(xs_$slicer.refn) }
set control [control_head $saved]
lappend control "" "* TRIP POINTS" "alter @vshort\[dc\] = $vdd" "alter @vlevel\[dc\] = $idle_level"
foreach slicer $slicers {
    lappend control "let start_$slicer = 128" "let sum_x_$slicer = 0" "let sum_y_$slicer = 0" \
        "let sum_xx_$slicer = 0" "let sum_xy_$slicer = 0"
}
lappend control {*}[bisection_lines trip 64 8 1] "" \
    "* CTLE GAIN" "alter @vshort\[dc\] = 0" "alter @vlevel\[dc\] = 0" {*}[level_lines zero] \
    "alter @vlevel\[dc\] = $probe_level" {*}[level_lines probe] "" \
    "* SLICER GAIN" \
    "* The far end is set to move each slicer's trip about gain_codes codes up, and a short" \
    "* bisection finds it, so each slicer's gain from refp - refn to its input is measured." \
    {*}[plan_lines] "alter @vlevel\[dc\] = gain_level" {*}[bisection_lines gain 4 4] "" \
    "* TRIM AND RESIDUAL" "shell tclsh [file normalize [info script]] --trim" "source $residual_script" \
    {*}[quit_lines]
set deck [write_deck offset [lrepeat [llength $slicers] 128] 0.0 0.1 $control]
set cpu [simulate $deck]
require_file $steps
require_file $wave

# FIGURES
puts [string trim [read_file $trip_figures]]
puts [python meas.offset residual $wave --steps $steps --codes [file join $tables codes.txt] --vdd $vdd \
    --from-ns $clock_start_ns --turn-ns $turn_ns --to-ns $stop_ns]
puts [format "idle_far_end_mv = %.1f" $idle_mv]
puts [format "cpu_s = %.1f" $cpu]
