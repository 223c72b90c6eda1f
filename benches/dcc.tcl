#!/usr/bin/env tclsh

set bench dcc
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]
set usage "usage: tclsh benches/dcc.tcl, after make logic, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,\
    SIGNOFF_VDD and SIGNOFF_DUTY_IN (CK1G duty, %) set as signoff sets them, and optionally SIGNOFF_CK1G_EDGE_PS\
    (20 to 80 % edge, default 30) and SIGNOFF_CK1G_OHM (source resistance, default 50)"
if {$argc > 0} {
    fail "takes no arguments; $usage"
}

# SETTINGS
set coarse_codes {0 24 48 63}
set coarse_hold_ns 8.0       ;# enough for the side of 50 % and the crossing to a few codes
set first_ns 18.0            ;# bias start-up, then the first code
set hold_ns 16.0             ;# at ss_cold an eight-code step is within 0.02 % of its 20 ns value after 16 ns
set runs_max 4
set change_ns 0.7            ;# code change ahead of the next CK1G rising edge
set final_settle_ns 20.0
set final_periods 8          ;# two CK250 periods
set edge_ns 0.05             ;# control lines
set ck1g_edge_ps 30.0        ;# 20 to 80 %, a 50 ps linear ramp
set ck1g_ohm 50.0
set read_rounds 2            ;# clock path runs for the codes that the monitor's search keeps
set tree_load_f 156          ;# per phase, see CURVE DECK
set trainer [file join $root build logic jacova_tb]

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DUTY_IN} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; $usage"
    }
}
set header [file normalize [require_file [require_env SIGNOFF_HEADER]]]
set netlist [file normalize [require_file [require_env SIGNOFF_NETLIST]]]
set rundir [file normalize [require_env SIGNOFF_DIR]]
set vdd [require_env SIGNOFF_VDD]
set duty_in [require_env SIGNOFF_DUTY_IN]
if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}
if {![string is double -strict $duty_in] || $duty_in < 30.0 || $duty_in > 70.0} {
    fail "SIGNOFF_DUTY_IN '$duty_in' is not a CK1G duty cycle between 30 and 70 %"
}
if {[info exists env(SIGNOFF_CK1G_EDGE_PS)] && $env(SIGNOFF_CK1G_EDGE_PS) ne ""} {
    set ck1g_edge_ps $env(SIGNOFF_CK1G_EDGE_PS)
}
if {[info exists env(SIGNOFF_CK1G_OHM)] && $env(SIGNOFF_CK1G_OHM) ne ""} {
    set ck1g_ohm $env(SIGNOFF_CK1G_OHM)
}
if {![string is double -strict $ck1g_edge_ps] || $ck1g_edge_ps < 5.0 || $ck1g_edge_ps > 150.0} {
    fail "SIGNOFF_CK1G_EDGE_PS '$ck1g_edge_ps' is not a 20 to 80 % edge between 5 and 150 ps"
}
if {![string is double -strict $ck1g_ohm] || $ck1g_ohm < 1.0 || $ck1g_ohm > 1000.0} {
    fail "SIGNOFF_CK1G_OHM '$ck1g_ohm' is not a source resistance between 1 and 1000 ohm"
}
# A linear ramp spends 60 % of its time between 20 and 80 %.
set ck1g_ramp_ns [expr {$ck1g_edge_ps / 600.0}]
if {![file executable $trainer]} {
    fail "missing $trainer (make logic)"
}
set clock_path [require_file [file join $root spice clock_path.spice]]

# Every cell that clock_path instantiates, and those placed here, must be in the netlist.
set needed {slicer tspc_dff bias}
foreach line [split [regsub -all {\n\+} [read_file $clock_path] { }] "\n"] {
    if {[regexp -nocase {^\s*x\S*\s(.*)$} $line -> rest]} {
        set words [lsearch -all -inline -not [split [string trim [regsub {\$.*} $rest {}]]] *=*]
        lappend needed [lindex $words end]
    }
}
set cells [read_file $netlist]
foreach cell [lsort -unique $needed] {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells]} {
        fail "$netlist holds no .subckt $cell"
    }
}
file mkdir $rundir

# SHARED DECK LINES
proc supply_lines {title} {
    global header netlist vdd duty_in ck1g_ramp_ns ck1g_ohm
    set width_ns [expr {$duty_in / 100.0 - $ck1g_ramp_ns}]
    return [list "* $title" ".include \"$header\"" ".include \"$netlist\"" "" \
        "* SUPPLY AND REFERENCE" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd iref 100u" \
        "xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias" \
        "cw_iref iref vss 10f" "cw_idac0 idac0 vss 10f" "cw_idac4 idac4 vss 10f" \
        "cw_idca idca vss 15f \$ 80 um to the clock path" "" \
        "* CK1G" \
        [format "vck1g ck1g_source 0 pulse(0 %s 1n %.5fn %.5fn %.5fn 1n)" $vdd $ck1g_ramp_ns $ck1g_ramp_ns $width_ns] \
        "rck1g ck1g_source ck1g $ck1g_ohm"]
}

# Each control line follows the schedule of codes, switching between the rails over edge_ns,
# where the lane's kit buffers hold them.
proc control_lines {schedule} {
    global vdd edge_ns
    set words {}
    foreach step $schedule {
        lappend words [dca_bits [lindex $step 0]]
    }
    set lines [list "" "* DCA CODE"]
    for {set bit 0} {$bit < 64} {incr bit} {
        set previous [lindex $words 0 $bit]
        set points [list "0 [expr {$previous ? $vdd : 0}]"]
        foreach step [lrange $schedule 1 end] word [lrange $words 1 end] {
            set value [lindex $word $bit]
            if {$value != $previous} {
                set start [lindex $step 1]
                lappend points [format "%.4fn %s" $start [expr {$previous ? $vdd : 0}]] \
                    [format "%.4fn %s" [expr {$start + $edge_ns}] [expr {$value ? $vdd : 0}]]
                set previous $value
            }
        }
        lappend lines "vctl$bit ctl$bit 0 pwl([join $points { }])"
    }
    return $lines
}

proc control_names {} {
    set names {}
    for {set bit 0} {$bit < 64} {incr bit} { lappend names ctl$bit }
    return [join $names { }]
}

proc transient_lines {tstop wave columns} {
    return [list "" ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "option vntol=1e-4" "option klu" \
        [format "tran 10p %.3fn" $tstop] \
        "if length(time) < 2" "  echo \"dcc: transient did not run\"" "  quit 1" "end" \
        "wrdata $wave $columns" "quit 0" ".endc" ".end"]
}

# CURVE DECK
# The adjuster and the split run as in clock_path, with CK250 held low. Each tree end carries
# its four slicer clocks and sixteen shift flops as one capacitor, 92 fF of gate charge at
# ss_hot (95 fF at ss_cold) and 64 fF of wire. The deck runs several times faster than the
# loaded clock path, and the final run judges the code found with the real loads.
proc curve_deck {title schedule tstop wave} {
    global tree_load_f
    set lines [supply_lines $title]
    lappend lines "" "* INPUT BUFFER, ADJUSTER AND SPLIT" \
        "xin_ck1g ck1g vss vss vdd vdd ck1g_buf sky130_fd_sc_hd__clkbuf_2" "cw_ck1g_buf ck1g_buf vss 4f" \
        "xdca ck1g_buf dca_out [control_names] idca vdd vss dca" "cw_dca_out dca_out vss 4f" \
        "xsplit dca_out ph0 ph180 sample0 sample180 early0 early180 vdd vss clk_buf" \
        "cload_ph0 ph0 vss ${tree_load_f}f" "cload_ph180 ph180 vss ${tree_load_f}f" \
        "xsample vss sample0 sample_q vdd vss tspc_dff" "xbalance vss sample180 balance_q vdd vss tspc_dff" \
        "xeven vss early180 even_q vdd vss tspc_dff" "xodd vss early0 odd_q vdd vss tspc_dff" \
        "cw_sample0 sample0 vss 2f" "cw_sample180 sample180 vss 2f" "cw_early0 early0 vss 2f" "cw_early180 early180 vss 2f"
    return [join [concat $lines [control_lines $schedule] [transient_lines $tstop $wave "v(ck1g) v(ph0) v(ph180)"]] "\n"]
}

# CLOCK PATH DECK
# The clock path runs as in the lane, each tree loaded by four slicers (three and the dummy on
# ph180) and their four demux4, with CK250 and CKASYNC running. The load slicers see a
# fixed 10 mV input against a zero threshold, both at vdd - 0.35 V, the common mode that the
# CTLE output and the threshold DACs are held to.
# The four slicers of a tree see the same input and clock, so each tree gets one slicer and one
# demux4's shift and load flops with m=4, and four times the wiring of one. Placed one by one,
# they made this run more than twice as long, mostly in ngspice's parser, whose time grows with
# the square of the kit's device count.
proc clock_deck {title schedule tstop wave} {
    global vdd clock_path
    set lines [linsert [supply_lines $title] 3 ".include \"$clock_path\""]
    lappend lines "vck250 ck250_source 0 pulse(0 $vdd 1n 50p 50p 1950p 4n)" "rck250 ck250_source ck250 50" \
        "vckasync ckasync_source 0 pulse(0 $vdd 3.3n 50p 50p 5.259017n 10.618034n)" \
        "rckasync ckasync_source ckasync 50"
    set lines [concat $lines [control_lines $schedule]]
    lappend lines "" "* CLOCK PATH" \
        "xclock ck1g ck250 ckasync [control_names] idca ph0 ph180 ld_even ld_odd dcm_q vdd vss clock_path" \
        "cw_ph0 ph0 vss 40f \$ 200 um tree end to eight loads" "cw_ph180 ph180 vss 40f" \
        "cw_ld_even ld_even vss 20f" "cw_ld_odd ld_odd vss 20f" "cw_dcm_q dcm_q vss 5f" "" \
        "* SLICER INPUTS AND REFERENCES" \
        [format "vin_p source_p 0 %.4f" [expr {$vdd - 0.345}]] [format "vin_n source_n 0 %.4f" [expr {$vdd - 0.355}]] \
        [format "vref source_ref 0 %.4f" [expr {$vdd - 0.35}]] \
        "xload_p source_p in_p vss sky130_fd_pr__res_high_po_5p73 l=6.0" \
        "xload_n source_n in_n vss sky130_fd_pr__res_high_po_5p73 l=6.0" \
        "xload_ref source_ref ref vss sky130_fd_pr__res_high_po_5p73 l=6.0" \
        "cw_in_p in_p vss 30f" "cw_in_n in_n vss 30f" "cw_ref ref vss 40f" "" "* SLICER AND DEMULTIPLEXER LOADS"
    foreach side {even odd} phase {ph0 ph180} load {ld_even ld_odd} {
        lappend lines "xs_$side in_p in_n ref ref $phase s_$side sb_$side vdd vss slicer m=4" \
            "cw_s_$side s_$side vss 16f"
        set data s_$side
        for {set stage 0} {$stage < 4} {incr stage} {
            lappend lines "xshift_${side}_$stage $data $phase shift_${side}_$stage vdd vss tspc_dff m=4" \
                "cw_shift_${side}_$stage shift_${side}_$stage vss 8f" \
                "xload_${side}_$stage shift_${side}_$stage $load q_${side}_$stage vdd vss tspc_dff m=4" \
                "cw_q_${side}_$stage q_${side}_$stage vss 20f"
            set data shift_${side}_$stage
        }
        lappend lines "cw_clock_$side $phase vss 24f" "cw_load_$side $load vss 24f"
    }
    return [join [concat $lines [transient_lines $tstop $wave \
        "v(ck1g) v(ph0) v(ph180) v(xclock.dcm_high) v(xclock.dcm_low)"]] "\n"]
}

# Runs a deck and checks that it wrote its waveform; returns its CPU seconds.
proc run_deck {name text wave} {
    global rundir
    set deck [file join $rundir $name.sp]
    write_file $deck $text
    file delete -force $wave
    set cpu [run_ngspice $deck [file join $rundir $name.log]]
    if {![file isfile $wave] || [file size $wave] == 0} {
        fail "$name.sp wrote no waveform $wave"
    }
    return $cpu
}

set cpu [dict create]

proc add_cpu {name seconds} {
    global cpu
    dict set cpu $name [expr {([dict exists $cpu $name] ? [dict get $cpu $name] : 0.0) + $seconds}]
}

# DUTY CURVE
# A short run over a few codes places the crossing of 50 %. Then the codes of the grid (every
# eighth and 63) around it are run again, each held until it has settled, as the logic's search
# reads the table there. The codes in each run follow each other in one transient, so each
# starts from its neighbour's bias; the first is read after the start-up. The tail of each
# window is read, and a code that loses pulses there is left out of the table.
proc curve_run {name codes hold} {
    global rundir first_ns change_ns duty_in
    set schedule {}
    set plan ""
    set start 0.0
    foreach code $codes {
        set stop [expr {$start == 0.0 ? $first_ns + $change_ns : $start + $hold}]
        lappend schedule [list $code $start]
        append plan [format "%d %.4e %.4e\n" $code [expr {$start * 1e-9}] [expr {$stop * 1e-9}]]
        set start $stop
    }
    set wave [file join $rundir $name.txt]
    set plan_path [file join $rundir ${name}_plan.txt]
    write_file $plan_path $plan
    set seconds [run_deck $name [curve_deck "dcc duty curve, codes $codes, CK1G duty $duty_in %" $schedule $start $wave] \
        $wave]
    add_cpu curve $seconds
    return [list $wave $plan_path]
}

set runs [curve_run curve $coarse_codes $coarse_hold_ns]
while {1} {
    set report [python meas.dcc next {*}$runs --vdd $vdd]
    if {![regexp -line {^next_codes =\s*(.*)$} $report -> codes]} {
        fail "meas.dcc next printed no next_codes"
    }
    if {$codes eq ""} {
        break
    }
    if {[llength $runs] / 2 >= $runs_max} {
        fail "the crossing of 50 % moved out of the settled codes in $runs_max curve runs; codes $codes remain"
    }
    lappend runs {*}[curve_run curve[expr {[llength $runs] / 2 + 1}] $codes $hold_ns]
}
set tables [file join $rundir tables]
file mkdir $tables
set curve_report [python meas.dcc curve {*}$runs --vdd $vdd --table [file join $tables duty.txt]]
set curve [figures $curve_report]
foreach name {curve_min_pct curve_max_pct curve_drift_pct curve_low_code curve_high_code curve_lost_codes
        curve_settled_codes} {
    if {![dict exists $curve $name]} { fail "meas.dcc curve printed no $name" }
}

# SEARCH IN THE LOGIC
# The logic's search on the duty table in TABLES; returns its end state, cause, kept code and the
# table's duty there. Cause 2 is the search's own time-out; an off-target end (cause 1) is judged
# on the transistors.
proc search {tables name} {
    global trainer
    set log [file join $tables search.log]
    set script {"$1" "+tables=$2" +flow=dcc +case=dcc > "$3" 2>&1; echo "status $?"; times}
    if {[catch {exec bash -c $script bash $trainer $tables $log} message]} {
        fail "the duty search did not run: $message"
    }
    add_cpu $name [children_cpu $message "the duty search"]
    set failed [expr {![regexp -line {^status 0$} $message]}]
    set text [read_file [require_file $log]]
    set result [dict create]
    foreach key {state cause dca_code table_duty_pct} {
        if {![regexp -line "^$key = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            fail "the duty search printed no $key (see $log)"
        }
        dict set result $key $value
    }
    if {[dict get $result cause] == 2 || ($failed && [dict get $result cause] == 0)} {
        fail "the duty search failed with state [dict get $result state] and cause [dict get $result cause] (see $log)"
    }
    return $result
}

set found [search $tables search]
set code [dict get $found dca_code]
set in_curve [expr {$code >= [dict get $curve curve_low_code] && $code <= [dict get $curve curve_high_code]}]

# MONITOR DECK
# The monitor latch and sampler of clock_path on one period of the tree ends, repeated, as the
# clock path run gave it. Each sample is one CKASYNC pulse as long as the lane's, placed at a
# phase of the period, and its decision is read after the pulse, where the counter reads it.
# The rising flip is bisected in a bracket around the latch crossing, and the falling flip in a
# narrow one placed from the rising flip and the latch window; the sampler's share of the
# reading is the flips' distance less the latch window.
set ckasync_high_ns 5.259017
set monitor_settle_ns 3.0
set monitor_gap_ns 0.8        ;# after the read, so the sampler resets for 1.3 ns
set monitor_steps_up 12       ;# 400 ps to 0.1 ps
set monitor_steps_down 8      ;# 20 ps to 0.08 ps

proc monitor_deck {title sources} {
    global header netlist vdd ckasync_high_ns monitor_settle_ns monitor_gap_ns monitor_steps_up monitor_steps_down
    set half [expr {$vdd / 2.0}]
    set read_ns [expr {$ckasync_high_ns + 0.5}]
    set lines [list "* $title" ".include \"$header\"" ".include \"$netlist\"" ".include \"$sources\"" "" \
        "* SUPPLY" "vsupply vdd 0 $vdd" "vground vss 0 0" "" \
        "* MONITOR" \
        "xdcm_latch ph0 ph180 dcm_high dcm_low vdd vss dcm_latch" \
        "cw_dcm_high dcm_high vss 2f" "cw_dcm_low dcm_low vss 2f" \
        "xin_ckasync ckasync vss vss vdd vdd ckasync_buf sky130_fd_sc_hd__clkbuf_4" \
        "cw_ckasync_buf ckasync_buf vss 10f" \
        "xdcm dcm_high dcm_low vss vss ckasync_buf dcm_q dcm_qb vdd vss slicer" \
        "cw_dcm_qb dcm_qb vss 2f" "cw_dcm_q dcm_q vss 5f" "" \
        "* CKASYNC, placed by the control block" \
        "vckasync ckasync_source 0 pulse(0 $vdd 1 50p 50p ${ckasync_high_ns}n 100n)" \
        "rckasync ckasync_source ckasync 50" "" \
        ".control" "option noinit" "option numdgt=9" \
        "stop when time ge ${monitor_settle_ns}n" "tran 10p 1u" \
        "meas tran latch_up when v(dcm_high)=v(dcm_low) rise=1 td=[expr {$monitor_settle_ns - 1.0}]n" \
        "meas tran latch_down when v(dcm_high)=v(dcm_low) fall=1 td=latch_up" \
        "let now = ${monitor_settle_ns}n" "let period = 1n" "let pulse = vector(7)" \
        "let pulse\[0\] = 0" "let pulse\[1\] = $vdd" "let pulse\[3\] = 50p" "let pulse\[4\] = 50p" \
        "let pulse\[5\] = ${ckasync_high_ns}n" "let pulse\[6\] = 100n" \
        "let low_up = latch_up - 350p" "let high_up = latch_up + 50p"]

    # A sample at the next time of the period's phase that leaves the sampler its reset. The
    # pulse is altered as a vector, because a time written out keeps only six digits. The run
    # pauses 20 ps after the read, since the pause time is written out.
    set sample [join [list \
        "let cycle = ceil((now + ${monitor_gap_ns}n - phase)/period)" \
        "let pulse\[2\] = phase + cycle*period" \
        "alter @vckasync\[pulse\] = pulse" \
        "let now = pulse\[2\] + ${read_ns}n" \
        "let pause_time = now + 20p" \
        "delete all" \
        "stop when time ge \$&pause_time" \
        "resume" \
        "let decision = -1" \
        "meas tran decision find v(dcm_q) at=\$&now" \
        "if decision < -0.5" \
        "  echo \"error: no decision at \$&now\"" \
        "  quit 1" \
        "end" \
        "let bit = decision gt $half"] "\n"]

    # A rising flip decides 0 at its low end, a falling one 1.
    foreach flip {up down} first {0 1} steps [list $monitor_steps_up $monitor_steps_down] {
        if {$flip eq "down"} {
            lappend lines "let low_down = flip_up + latch_down - latch_up - 10p" \
                "let high_down = low_down + 20p"
        }
        foreach end {low high} expect [list $first [expr {1 - $first}]] {
            lappend lines "let phase = ${end}_$flip" $sample "if bit ne $expect" \
                "  echo \"error: the $flip flip is not inside its bracket\"" "  quit 1" "end"
        }
        lappend lines "let step = 0" "while step < $steps" "let phase = (low_$flip + high_$flip)/2" $sample \
            "if bit eq $first" "  let low_$flip = phase" "else" "  let high_$flip = phase" "end" \
            "let step = step + 1" "end" "let flip_$flip = (low_$flip + high_$flip)/2"
    }
    lappend lines "let reading = 100*(flip_down - flip_up)/period" \
        "let window = 100*(latch_down - latch_up)/period" \
        "let resolution = 100*(high_up - low_up + high_down - low_down)/period" \
        "echo \"replay_reading_pct = \$&reading\"" "echo \"replay_window_pct = \$&window\"" \
        "echo \"replay_resolution_pct = \$&resolution\"" "quit 0" ".endc" ".end"
    return [join $lines "\n"]
}

# READING AT A CODE
# The clock path as the lane loads it, held at one code: the rising-edge spacing at the slicers,
# the latch window over a CK250 period, and the sampler's share from the monitor deck.
proc read_code {code name} {
    global rundir vdd duty_in final_settle_ns final_periods
    set wave [file join $rundir $name.txt]
    # The run ends 0.9 ns after the last whole period so that its ph180 edge arrives at every code.
    set after [expr {1.0 + $final_settle_ns}]
    set stop [expr {$after + $final_periods + 0.9}]
    add_cpu $name [run_deck $name [clock_deck "dcc clock path at DCA code $code, CK1G duty $duty_in %" \
        [list [list $code 0.0]] $stop $wave] $wave]
    set sources [file join $rundir ${name}_replay.sp]
    set report [python meas.dcc final $wave --vdd $vdd --after [expr {$after * 1e-9}] --replay $sources]
    set result [figures $report]
    foreach key {spacing_pct duty_error_pct latch_window_pct replay_latch_window_pct} {
        if {![dict exists $result $key]} { fail "meas.dcc final printed no $key" }
    }

    set monitor [file join $rundir ${name}_monitor.sp]
    write_file $monitor [monitor_deck "dcc monitor on one replayed period at DCA code $code, CK1G duty $duty_in %" \
        $sources]
    set log [file join $rundir ${name}_monitor.log]
    add_cpu ${name}_monitor [run_ngspice $monitor $log]
    set text [read_file $log]
    foreach key {replay_reading_pct replay_window_pct replay_resolution_pct} {
        dict set result $key [figure $text $key]
    }
    # The replayed latch must switch as it did in the clock path. The two runs take other time
    # steps, which moves the window by up to a few hundredths of a per cent.
    set moved [expr {[dict get $result replay_window_pct] - [dict get $result replay_latch_window_pct]}]
    if {abs($moved) > 0.05} {
        fail [format "the replayed latch window at code %d is %.3f %% off the clock path's" $code $moved]
    }
    dict set result sampler_pct [expr {[dict get $result replay_reading_pct] - [dict get $result replay_window_pct]}]
    dict set result reading_pct [expr {[dict get $result latch_window_pct] + [dict get $result sampler_pct]}]
    dict set result report $report
    return $result
}

# CLOCK PATH AT THE CODE FOUND
set final [read_code $code final]
set readings [dict create $code [dict get $final reading_pct]]

# SEARCH ON THE MONITOR'S READING
# The logic searches again on the spacing table moved by the monitor's offset, with the readings
# at the codes read. A kept code that has not been read is read and the search repeated.
set monitor_tables [file join $rundir monitor_tables]
file mkdir $monitor_tables
set round 1
while {1} {
    set arguments {}
    dict for {read value} $readings { lappend arguments --reading [format "%d=%.5f" $read $value] }
    set monitor_report [python meas.dcc monitor --table [file join $tables duty.txt] {*}$arguments \
        --out [file join $monitor_tables duty.txt]]
    set chip [search $monitor_tables monitor_search]
    set kept [dict get $chip dca_code]
    if {[dict exists $readings $kept]} {
        break
    }
    if {$round >= $read_rounds} {
        fail "the search on the monitor's reading keeps code $kept, which $read_rounds clock path runs did not read"
    }
    incr round
    set again [read_code $kept final$round]
    dict set readings $kept [dict get $again reading_pct]
}
set stopped [expr {[dict get $chip state] != 1}]

# FIGURES
puts "duty_in_pct = $duty_in"
puts "dca_code = $code"
puts "search_cause = [dict get $found cause]"
puts "table_duty_pct = [dict get $found table_duty_pct]"
puts "code_in_curve = $in_curve"
puts "curve_runs = [expr {[llength $runs] / 2}]"
puts $curve_report
puts [dict get $final report]
puts [format "monitor_pct = %.4f" [dict get $readings $kept]]
puts [format "sampler_pct = %.4f" [dict get $final sampler_pct]]
puts [format "monitor_resolution_pct = %.4f" [dict get $final replay_resolution_pct]]
puts "monitor_code = $kept"
puts "monitor_state = [dict get $chip state]"
puts "monitor_cause = [dict get $chip cause]"
puts "monitor_runs = $round"
puts "training_stopped = $stopped"
puts $monitor_report
dict for {name seconds} $cpu { puts [format "cpu_%s_s = %.1f" $name $seconds] }
puts [format "cpu_s = %.1f" [tcl::mathop::+ {*}[dict values $cpu]]]
