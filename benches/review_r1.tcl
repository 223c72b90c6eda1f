#!/usr/bin/env tclsh
# Usage: tclsh benches/review_r1.tcl ?--corners LIST? ?--codes LIST? ?--steps N? ?--netlist FILE? ?--rundir DIR?
# Corner headers come from build/corners (make corners); the leaf netlist from --netlist or SIGNOFF_NETLIST.

set bench review_r1
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]

# WAVEFORM
# Reads a wrdata file with one time column and named vectors into a dict of lists.
proc read_wave {path wanted} {
    set channel [open [require_file $path] r]
    set names [gets $channel]
    if {[lindex $names 0] ne "time"} {
        close $channel
        fail "$path does not start with a time column"
    }
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            close $channel
            fail "$path has no vector $name"
        }
        lappend columns $index
    }
    set wave [dict create time {}]
    foreach name $wanted { dict set wave $name {} }
    set rows 0
    while {[gets $channel line] >= 0} {
        if {[llength $line] != [llength $names]} {
            close $channel
            fail "$path has a garbled row [expr {$rows + 2}]"
        }
        dict lappend wave time [lindex $line 0]
        foreach name $wanted index $columns { dict lappend wave $name [lindex $line $index] }
        incr rows
    }
    close $channel
    if {$rows < 100} {
        fail "$path holds only $rows rows"
    }
    return $wave
}

# Times where a signal crosses a level, with their direction (1 rising, 0 falling).
proc crossings {times values level} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous < $level) != ($value < $level)} {
            set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            lappend result $at [expr {$value >= $level}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

proc rising {edges after} {
    set result {}
    foreach {time direction} $edges {
        if {$direction && $time > $after} { lappend result $time }
    }
    return $result
}

proc value_at {times values at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

proc last_before {list at} {
    set result {}
    foreach time $list {
        if {$time < $at} { set result $time } else { break }
    }
    return $result
}

proc first_after {list at} {
    foreach time $list {
        if {$time > $at} { return $time }
    }
    return {}
}

# Checks one demux4: every load against the bits on d at the shift edges before it.
proc check_demux {wave side clock load settle vdd} {
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set shifts [rising [crossings $times [dict get $wave $clock] $half] $settle]
    set loads [rising [crossings $times [dict get $wave $load] $half] $settle]
    set d [dict get $wave d_$side]
    set errors 0
    set checked 0
    set last_shifts {}
    foreach tl $loads { lappend last_shifts [last_before $shifts $tl] }
    set words 0
    foreach tl [lrange $loads 0 end-1] next [lrange $loads 1 end] {
        set edges {}
        foreach time $shifts {
            if {$time < $tl} { lappend edges $time }
        }
        if {[llength $edges] < 4} { continue }
        set edges [lrange $edges end-3 end]
        incr words
        for {set bit 0} {$bit < 4} {incr bit} {
            set edge [lindex $edges end-$bit]
            set expected [expr {[value_at $times $d $edge] > $half}]
            set q [dict get $wave q${bit}_$side]
            foreach at [list [expr {$tl + 0.7e-9}] [expr {$next - 0.1e-9}]] {
                if {([value_at $times $q $at] > $half) != $expected} { incr errors }
            }
            incr checked
        }
    }
    # Setup and hold at the load flops, from every transition on their d pins.
    set setup 1.0
    set hold 1.0
    for {set bit 0} {$bit < 4} {incr bit} {
        set changes {}
        foreach {time direction} [crossings $times [dict get $wave s${bit}_$side] $half] {
            if {$time > $settle} { lappend changes $time }
        }
        foreach tl $loads {
            set before [last_before $changes $tl]
            set after [first_after $changes $tl]
            if {$before ne {}} { set setup [expr {min($setup, ($tl - $before) * 1e9)}] }
            if {$after ne {}} { set hold [expr {min($hold, ($after - $tl) * 1e9)}] }
        }
    }
    # Delay from the shift edge to a change on d, as a slicer latch would give it.
    set latency_min 1.0
    set latency_max 0.0
    foreach {time direction} [crossings $times $d $half] {
        set edge [last_before $shifts $time]
        if {$edge eq {} || $time < $settle} { continue }
        set latency_min [expr {min($latency_min, ($time - $edge) * 1e9)}]
        set latency_max [expr {max($latency_max, ($time - $edge) * 1e9)}]
    }
    set ones 0
    foreach edge $shifts { incr ones [expr {[value_at $times $d $edge] > $half}] }
    if {$ones == 0 || $ones == [llength $shifts]} {
        fail "the $side pattern generator is stuck, d never changes"
    }
    return [dict create loads $words checked $checked errors $errors \
        setup $setup hold $hold last_shifts $last_shifts loads_at $loads \
        latency_min $latency_min latency_max $latency_max]
}

# Mean ph0-to-ph180 rising-edge spacing after the settling time, in % of the ph0 period.
proc mean_spacing {wave settle vdd} {
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set rises0 [rising [crossings $times [dict get $wave ph0] $half] $settle]
    set rises180 [rising [crossings $times [dict get $wave ph180] $half] $settle]
    set total 0.0
    set count 0
    foreach first [lrange $rises0 0 end-1] next [lrange $rises0 1 end] {
        set odd [first_after $rises180 $first]
        if {$odd eq {} || $odd > $next} { continue }
        set total [expr {$total + ($odd - $first) / ($next - $first)}]
        incr count
    }
    if {$count < 10} { fail "only $count ph0 periods with a ph180 edge after the settling time" }
    return [expr {100.0 * $total / $count}]
}

# SETTINGS
set corners {tt ss_hot ss_cold ff_hot ff_cold}
set codes {0 32 63}
set steps 20
set rundir [file join $root build run review_r1]
set netlist {}
if {[info exists ::env(SIGNOFF_NETLIST)]} { set netlist $::env(SIGNOFF_NETLIST) }
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --corners { incr index; set corners [lindex $argv $index] }
        --codes { incr index; set codes [lindex $argv $index] }
        --steps { incr index; set steps [lindex $argv $index] }
        --netlist { incr index; set netlist [lindex $argv $index] }
        --rundir { incr index; set rundir [lindex $argv $index] }
        default { fail "unknown option $option" }
    }
}
if {$netlist eq {}} { fail "no leaf netlist, give --netlist or set SIGNOFF_NETLIST" }
if {![string is integer -strict $steps] || $steps < 4 || $steps > 40} {
    fail "the CK250 sweep needs 4 to 40 steps, not '$steps'"
}
set netlist [file normalize [require_file $netlist]]
set rundir [file normalize $rundir]
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        fail "DCA code must be an integer from 0 to 63, not '$code'"
    }
}
set template [read_file [require_file [file join $root benches review_r1.sp]]]
set demux4 [require_file [file join $root spice demux4.spice]]
set clock_path [require_file [file join $root spice clock_path.spice]]
file mkdir $rundir

set first_edge 1e-9
set step [expr {1e-9 / $steps}]
set ck250_period [expr {4e-9 + $step}]
set settle 8e-9
# The record runs one CK250 period past the sweep. The first load after the settling time can
# have fewer than four shift edges behind it and the last is not checked, and with one period
# less the ss_cold code 0 row counted 9 of its 10 loads.
set tstop [expr {$settle + ($steps + 3) * $ck250_period}]

proc generator {phase side} {
    set lines {}
    set previous fb_$side
    for {set stage 1} {$stage <= 7} {incr stage} {
        lappend lines "xgen_${side}_$stage $previous $phase gen_${side}_$stage vdd vss tspc_dff"
        set previous gen_${side}_$stage
    }
    lappend lines "xgen_${side}_xor gen_${side}_6 gen_${side}_7 vss vss vdd vdd taps_$side sky130_fd_sc_hd__xor2_1" \
        "xgen_${side}_seed taps_$side seed vss vss vdd vdd fb_$side sky130_fd_sc_hd__or2_1" \
        "xgen_${side}_delay gen_${side}_7 vss vss vdd vdd d_$side sky130_fd_sc_hd__dlygate4sd1_1" \
        "cw_d_$side d_$side vss 4f"
    return [join $lines "\n"]
}

proc loads {} {
    set lines {}
    foreach phase {ph0 ph180} load {ld_even ld_odd} side {even odd} {
        for {set slice 0} {$slice < 4} {incr slice} {
            set name ${phase}_$slice
            lappend lines "xs_$name inp inn ref ref $phase s_$name sb_$name vdd vss slicer" \
                "cw_s_$name s_$name vss 4f"
            # The first demux4 of each phase takes the generator and is checked.
            set d [expr {$slice == 0 ? "d_$side" : "s_$name"}]
            lappend lines "xd_$name $d $phase $load q0_$name q1_$name q2_$name q3_$name vdd vss demux4"
            for {set bit 0} {$bit < 4} {incr bit} { lappend lines "cq${bit}_$name q${bit}_$name vss 5f" }
        }
    }
    return [join $lines "\n"]
}

set vectors {ph0 ph180 ld_even ld_odd d_even d_odd}
foreach side {even odd} phase {ph0 ph180} {
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend vectors q${bit}_${phase}_0 xd_${phase}_0.s$bit
    }
}
set names {ph0 ph180 ld_even ld_odd d_even d_odd}
foreach side {even odd} phase {ph0 ph180} {
    for {set bit 0} {$bit < 4} {incr bit} { lappend names q${bit}_$side s${bit}_$side }
}

# RUNS
set rows {}
set failed 0
foreach corner $corners {
    set header [require_file [file join $root build corners $corner.spice]]
    if {![regexp -line {^\.param vdd=([0-9.]+)} [read_file $header] -> vdd]} {
        fail "no vdd in $header"
    }
    foreach code $codes {
        set name ${corner}_code$code
        set bits [dca_bits $code]
        set sources {}
        set ports {}
        for {set bit 0} {$bit < 64} {incr bit} {
            lappend sources "vctl$bit ctl$bit 0 [expr {[lindex $bits $bit] ? $vdd : 0}]"
            lappend ports ctl$bit
        }
        set cm [expr {$vdd - 0.35}]
        set wave [file join $rundir $name.txt]
        set deck [string map [list \
            @CODE@ $code @HEADER@ $header @NETLIST@ $netlist @DEMUX4@ $demux4 \
            @CLOCK_PATH@ $clock_path @VDD@ $vdd @FIRST_EDGE@ $first_edge \
            @CK250_HIGH@ [expr {$ck250_period / 2 - 50e-12}] @CK250_PERIOD@ $ck250_period \
            @CTL_SOURCES@ [join $sources "\n"] @CTL_PORTS@ [join $ports { }] \
            @GENERATORS@ "[generator ph0 even]\n[generator ph180 odd]" \
            @INP@ [expr {$cm + 0.02}] @INN@ [expr {$cm - 0.02}] @CM@ $cm \
            @LOADS@ [loads] @TSTOP@ $tstop @WAVE@ $wave @VECTORS@ $vectors] $template]
        write_file [file join $rundir $name.sp] $deck
        set seconds [run_ngspice [file join $rundir $name.sp] [file join $rundir $name.log]]
        if {[string first "run complete" [read_file [file join $rundir $name.log]]] < 0} {
            fail "$name did not reach its end (see [file join $rundir $name.log])"
        }
        set result [read_wave $wave [concat ph0 ph180 ld_even ld_odd d_even d_odd \
            [lrange $vectors 6 end]]]
        # Rename the probed vectors to the checker's names.
        foreach probe [lrange $vectors 6 end] short [lrange $names 6 end] {
            dict set result $short [dict get $result $probe]
        }
        set even [check_demux $result even ph0 ld_even $settle $vdd]
        set odd [check_demux $result odd ph180 ld_odd $settle $vdd]

        # Even half first: each odd load follows its even load by half a cycle of shifts.
        set order_errors 0
        foreach even_load [dict get $even loads_at] even_shift [dict get $even last_shifts] {
            set odd_shift {}
            foreach odd_load [dict get $odd loads_at] shift [dict get $odd last_shifts] {
                if {$odd_load > $even_load} {
                    set odd_shift $shift
                    break
                }
            }
            if {$odd_shift eq {} || $even_shift eq {}} { continue }
            set gap [expr {($odd_shift - $even_shift) * 1e9}]
            if {$gap < 0.25 || $gap > 0.75} { incr order_errors }
        }
        set spacing [mean_spacing $result $settle $vdd]
        set errors [expr {[dict get $even errors] + [dict get $odd errors]}]
        set setup [expr {min([dict get $even setup], [dict get $odd setup])}]
        set hold [expr {min([dict get $even hold], [dict get $odd hold])}]
        set pass [expr {$errors == 0 && $order_errors == 0 && $setup >= 0.3 && $hold >= 0.3 \
            && [dict get $even loads] >= $steps && [dict get $odd loads] >= $steps}]
        if {!$pass} { set failed 1 }
        lappend rows [list $corner $code [dict get $even loads] [dict get $odd loads] \
            [expr {[dict get $even checked] + [dict get $odd checked]}] $errors $order_errors \
            [format %.2f $spacing] [format %.3f/%.3f [dict get $even setup] [dict get $odd setup]] \
            [format %.3f/%.3f [dict get $even hold] [dict get $odd hold]] \
            [format %.2f-%.2f [expr {min([dict get $even latency_min], [dict get $odd latency_min])}] \
                [expr {max([dict get $even latency_max], [dict get $odd latency_max])}]] \
            [expr {$pass ? "pass" : "FAIL"}] [format %.0f $seconds]]
    }
}

# TABLE
# Setup and hold are given for the even and the odd load flops, each the worst over the sweep.
set heading {corner code even_loads odd_loads bits bit_errors order_errors spacing_pct setup_ns hold_ns d_delay_ns result ngspice_s}
puts [format "%-8s %4s %10s %9s %5s %10s %12s %11s %11s %11s %10s %6s %9s" {*}$heading]
foreach row $rows {
    puts [format "%-8s %4s %10s %9s %5s %10s %12s %11s %11s %11s %10s %6s %9s" {*}$row]
}
set total_cpu 0.0
foreach row $rows { set total_cpu [expr {$total_cpu + [lindex $row end]}] }
puts [format "cpu_s = %.0f" $total_cpu]
puts "CK250 phase swept over 0 to [format %.2f [expr {($steps - 1) * $step * 1e9}]] ns in [format %.0f [expr {$step * 1e12}]] ps steps, one transient per row"
exit $failed
