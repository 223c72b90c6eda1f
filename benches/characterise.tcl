#!/usr/bin/env tclsh

set char_slicers {e_up e_mid e_lo e_err o_up o_mid o_lo}
set char_ui 500e-12
set char_launch 1e-9
set char_record 24e-9
set char_front_step 10p
set char_dca_codes {0 11 21 32 42 53 63}
set char_dca_first 10.0
set char_dca_hold 13.0
set char_dca_change 0.7
set char_clock_pause 4.4e-9
set char_vernier_cycles 4
set char_clock_step 15p
source [file join [file dirname [info script]] char_trip.tcl]

# SHARED PIECES
proc char_require {rundir header netlist vdd} {
    foreach path [list $header $netlist] { require_file $path }
    if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.0} {
        fail "supply '$vdd' is not a supply voltage"
    }
    file mkdir $rundir
}

proc char_level {name} {
    return [require_file [file join $::root spice $name.spice]]
}

proc char_fill {template map} {
    set text [string map $map [read_file [require_file [file join $::root benches $template]]]]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        fail "$template: $placeholder left unfilled"
    }
    return $text
}

proc char_bits {code} {
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} { lappend bits [expr {($code >> $bit) & 1}] }
    return $bits
}

# Runs a deck, checks that it wrote what its parser reads, and returns its CPU seconds.
proc char_run {deck outputs} {
    foreach path $outputs { file delete -force $path }
    set cpu [run_ngspice $deck [file rootname $deck].log]
    foreach path $outputs {
        if {![file isfile $path] || [file size $path] == 0} {
            fail "[file tail $deck] wrote no [file tail $path] (see [file rootname $deck].log)"
        }
    }
    puts [format "cpu_%s_s = %.1f" [file tail [file rootname $deck]] $cpu]
    return $cpu
}

# FRONT END: PULSE RESPONSE AND STATIC TRANSFER
proc char_front_deck {rundir header netlist vdd} {
    set launch $::char_launch
    set rise 35e-12
    set map [list @HEADER@ $header @NETLIST@ $netlist @RX_SLICER@ [char_level rx_slicer] \
        @CHANNEL@ [require_file [file join $::root build channel channel.spice]] @VDD@ $vdd \
        @T_LAUNCH@ $launch @T_RISEN@ [expr {$launch + $rise}] \
        @T_FALL@ [expr {$launch + $::char_ui}] @T_FALLEN@ [expr {$launch + $::char_ui + $rise}] \
        @SWEEP@ 0.9 @SWEEP_STEP@ 0.025 @TSTEP@ $::char_front_step @TSTOP@ [expr {$launch + $::char_record + 0.1e-9}] \
        @TRANSFER@ [file join $rundir transfer.txt] @PULSE@ [file join $rundir pulse.txt]]
    set deck [file join $rundir front.sp]
    write_file $deck [char_fill char_front.spice $map]
    return $deck
}

# DAC SWEEP
# The seven DACs are identical and sit on identical mirror outputs, so one DAC on idac0 is
# swept and serves all seven. The code steps in Gray order, so a single bit changes from
# point to point.
proc char_dac_deck {rundir header netlist vdd} {
    set lines [list "* Jacova characterisation: threshold DAC sweep" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "* SUPPLY AND REFERENCE" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd iref 100u" \
        "xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias" \
        "cw_iref iref vss 10f" "cw_idac0 idac0 vss 10f" "" "* CODE"]
    set terms {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set weight [expr {1 << $bit}]
        set a "(floor((v(index)+0.5)/$weight) - 2*floor((v(index)+0.5)/[expr {2 * $weight}]))"
        set b "(floor((v(index)+0.5)/[expr {2 * $weight}]) - 2*floor((v(index)+0.5)/[expr {4 * $weight}]))"
        lappend terms "$weight*($a + $b - 2*$a*$b)"
    }
    lappend lines "vindex index 0 dc 0" "bcode code 0 v = [join $terms { + }]"
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "bd$bit d$bit 0 v = $vdd*(floor((v(code)+0.5)/$weight) - 2*floor((v(code)+0.5)/[expr {2 * $weight}]))"
        lappend bits d$bit
    }
    set wave [file join $rundir dac_sweep.txt]
    lappend lines "" "* DAC" "xdac [join $bits { }] idac0 refp refn vdd vss thr_dac" \
        "cw_refp refp vss 5f" "cw_refn refn vss 5f" "" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "dc vindex 0 255 1" "wrdata $wave v(code) v(refp) v(refn)" "quit 0" ".endc" ".end"
    set deck [file join $rundir dac.sp]
    write_file $deck [join $lines "\n"]
    return $deck
}

# DCA DUTY
# One transient steps through seven codes in order, and the parser fills in the others with a
# monotone cubic. The adjuster's bias decoupling settles with a time constant of a few
# nanoseconds, and an operating point per code would restart it from its DC value, so each code
# starts from its neighbour's state. Each code changes 0.3 ns before the CK1G source rises, so
# the hold must be whole periods. A step of ten codes kicks the side diodes, which settle with a
# time constant near 1.2 ns on the extracted chain, and leaves a slower tail near 4 ns at ss_cold,
# so each code is held 13 ns, which reads within 0.05 % of the curve stepped one code at a time.
# The rising-edge spacing of ph0 and ph180 is read from the last pulses before the next change,
# and the parser fails a code whose last pulses still differ by more than 0.05 %.
proc char_dca_deck {rundir header netlist vdd} {
    set codes $::char_dca_codes
    set first $::char_dca_first
    set hold $::char_dca_hold
    set ramp 0.05
    set change $::char_dca_change
    set points [list "0 [lindex $codes 0]"]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set start [expr {$first + ($index - 1) * $hold + $change}]
        lappend points [format "%.3fn %d" $start [lindex $codes [expr {$index - 1}]]] \
            [format "%.3fn %d" [expr {$start + $ramp}] [lindex $codes $index]]
    }
    set stop [expr {$first + ([llength $codes] - 1) * $hold + $change}]
    set lines [list "* Jacova characterisation: DCA duty at codes [join $codes {, }]" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "* SUPPLY AND REFERENCE" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd iref 100u" \
        "xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias" \
        "cw_iref iref vss 10f" "cw_idca idca vss 15f $ 80 um to the clock path" "" \
        "* CLOCK" "vck1g ck1g_source 0 pulse(0 $vdd 1n 50p 50p 450p 1n)" "rck1g ck1g_source ck1g 50" \
        "xin_ck1g ck1g vss vss vdd vdd ck1g_buf sky130_fd_sc_hd__clkbuf_2" "cw_ck1g_buf ck1g_buf vss 4f" "" \
        "* CODE" \
        "* The control lines are driven at the rails, where the lane's kit buffers hold them," \
        "* and ramp over 50 ps when the code steps." \
        "vcode code 0 pwl([join $points { }])"]
    set controls {}
    for {set line 0} {$line < 64} {incr line} {
        lappend lines "bctl$line ctl$line 0 v = $vdd*min(1, max(0, v(code) - $line))"
        lappend controls ctl$line
    }
    set wave [file join $rundir dca.txt]
    lappend lines "" "* ADJUSTER AND SPLIT" \
        "xdca ck1g_buf dca_out [join $controls { }] idca vdd vss dca" "cw_dca_out dca_out vss 4f" \
        "xsplit dca_out ph0 ph180 sample0 sample180 early0 early180 vdd vss clk_buf" \
        "cw_ph0 ph0 vss 40f" "cw_ph180 ph180 vss 40f" \
        "cw_sample0 sample0 vss 2f" "cw_sample180 sample180 vss 2f" \
        "cw_early0 early0 vss 2f" "cw_early180 early180 vss 2f" \
        "xsample vss sample0 sample_q vdd vss tspc_dff" "xbalance vss sample180 balance_q vdd vss tspc_dff" \
        "xeven vss early180 even_q vdd vss tspc_dff" "xodd vss early0 odd_q vdd vss tspc_dff" "" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "option vntol=1e-4" \
        "tran 10p [format %.3fn $stop]" "wrdata $wave v(code) v(ck1g_buf) v(ph0) v(ph180)" \
        "quit 0" ".endc" ".end"
    set deck [file join $rundir dca.sp]
    write_file $deck [join $lines "\n"]
    return $deck
}

# CLOCK PATH AND DECISION INSTANTS
# The clock path runs as in the lane at one DCA code, its trees loaded by the seven slicers,
# the phi180 dummy and the shift registers of the eight demux4. The load registers hang on
# ld_even and ld_odd, which no measured edge passes, and are left out to keep the deck small.
# Each slicer has its own input, a source at the CTLE output common mode behind the CTLE's
# load resistor, and one DAC per phase at code 128 sets the references of its slicers.
# Every slicer's input steps from -10 to +10 mV once a cycle at an offset from its clock that
# grows by a vernier step, so the slicers of each phase together cover 5 to 50 ps after the
# clock crossing. The decision instants lie between 15 and 38 ps at the five corners.
proc char_clock_deck {rundir header netlist vdd code cm} {
    set first_edge 1e-9
    set cycles $::char_vernier_cycles
    set window 45e-12
    set first_offset 5e-12
    set amplitude 0.01
    set lines [list "* Jacova characterisation: clock path delays and slicer decision instants, DCA code $code" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"[char_level clock_path]\"" "" \
        "* SUPPLY AND REFERENCE" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd iref 100u" \
        "xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias" \
        "cw_iref iref vss 10f" "cw_ictle ictle vss 8f" "cw_idac0 idac0 vss 10f" "cw_idac4 idac4 vss 10f" \
        "cw_idca idca vss 15f" "" \
        "* CLOCKS" \
        "vck1g ck1g_source 0 pulse(0 $vdd $first_edge 50p 50p 450p 1n)" "rck1g ck1g_source ck1g 50" \
        "vck250 ck250_source 0 pulse(0 $vdd $first_edge 50p 50p 1950p 4n)" "rck250 ck250_source ck250 50" \
        "vckasync ckasync_source 0 pulse(0 $vdd 3.3n 50p 50p 5.259017n 10.618034n)" \
        "rckasync ckasync_source ckasync 50" "" \
        "* DCA CODE" "* Static control lines sit at the rails, where the lane's kit buffers hold them."]
    set controls {}
    foreach value [dca_bits $code] {
        lappend controls [expr {$value ? "vdd" : "vss"}]
    }
    lappend lines "xclock ck1g ck250 ckasync [join $controls { }] idca ph0 ph180 ld_even ld_odd dcm_q vdd vss clock_path" \
        "cw_ph0 ph0 vss 40f $ 200 um tree end to eight loads" "cw_ph180 ph180 vss 40f" \
        "cw_ld_even ld_even vss 20f" "cw_ld_odd ld_odd vss 20f" "cw_dcm_q dcm_q vss 5f" "" \
        "* REFERENCES" \
        "xdac_e vss vss vss vss vss vss vss vdd idac0 refp_e refn_e vdd vss thr_dac" \
        "xdac_o vss vss vss vss vss vss vss vdd idac4 refp_o refn_o vdd vss thr_dac" \
        "cw_refp_e refp_e vss 20f $ four 50 um routes" "cw_refn_e refn_e vss 20f" \
        "cw_refp_o refp_o vss 15f $ three 50 um routes" "cw_refn_o refn_o vss 15f" "" "* SLICERS"
    foreach slicer $::char_slicers {
        set side [string index $slicer 0]
        set phase [expr {$side eq "e" ? "ph0" : "ph180"}]
        lappend lines "vstep_$slicer step_$slicer 0 dc -$amplitude" \
            "bsource_p_$slicer source_p_$slicer 0 v = $cm + 0.5*v(step_$slicer)" \
            "bsource_n_$slicer source_n_$slicer 0 v = $cm - 0.5*v(step_$slicer)" \
            "xload_p_$slicer source_p_$slicer in_p_$slicer vss sky130_fd_pr__res_high_po_5p73 l=6.0" \
            "xload_n_$slicer source_n_$slicer in_n_$slicer vss sky130_fd_pr__res_high_po_5p73 l=6.0" \
            "cw_in_p_$slicer in_p_$slicer vss 30f" "cw_in_n_$slicer in_n_$slicer vss 30f" \
            "xs_$slicer in_p_$slicer in_n_$slicer refp_$side refn_$side $phase s_$slicer sb_$slicer vdd vss slicer" \
            "cw_s_$slicer s_$slicer vss 4f"
    }
    lappend lines "xs_dummy vdd vdd vdd vdd ph180 s_dummy sb_dummy vdd vss slicer" "" "* SHIFT REGISTERS"
    foreach slicer [concat $::char_slicers dummy] {
        set phase [expr {[string index $slicer 0] eq "e" ? "ph0" : "ph180"}]
        set data s_$slicer
        for {set stage 0} {$stage < 4} {incr stage} {
            lappend lines "xshift_${slicer}_$stage $data $phase shift_${slicer}_$stage vdd vss tspc_dff" \
                "cw_shift_${slicer}_$stage shift_${slicer}_$stage vss 2f"
            set data shift_${slicer}_$stage
        }
        lappend lines "cw_clock_$slicer $phase vss 6f"
    }

    # Control: the run stops once both trees have settled into phase, the steps are placed
    # from the edges seen so far, and the run resumes. At ss_hot the first phi0 edge leaves
    # 100 ps late and the second 18 ps late while the adjuster starts up, so the steps are
    # placed from the third, which passes at 4.31 ns there, the latest of the five corners.
    set half [expr {$vdd / 2.0}]
    set wave [file join $rundir clock_$code.txt]
    set pause $::char_clock_pause
    set stop [expr {$pause + (2 + $cycles + 1) * 1e-9}]
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "option vntol=1e-4" \
        "stop when time = $pause" "tran $::char_clock_step $stop" \
        "meas tran phase0 when v(ph0)=$half rise=last" "meas tran phase180 when v(ph180)=$half rise=last"
    foreach group {e o} phase {phase0 phase180} {
        set members [lsearch -all -inline $::char_slicers ${group}_*]
        set count [llength $members]
        set vernier [expr {$window / ($count * $cycles)}]
        set index 0
        foreach slicer $members {
            lappend lines "let start = $phase + 2e-9 + $first_offset - 10e-12 + $index*$vernier" \
                "set start = \"\$&start\"" \
                "alter @vstep_$slicer\[pulse\] = \[ -$amplitude $amplitude \$start 20p 20p 400p [expr {1e-9 + $count * $vernier}] \]"
            incr index
        }
    }
    set columns {v(ck1g) v(ck250) v(xclock.ck250_buf) v(xclock.sample0) v(xclock.dca_out) v(ph0) v(ph180)}
    lappend lines "resume"
    foreach slicer $::char_slicers {
        lappend lines "let in_$slicer = v(in_p_$slicer) - v(in_n_$slicer)"
        lappend columns in_$slicer v(s_$slicer)
    }
    lappend lines "wrdata $wave [join $columns { }]" "quit 0" ".endc" ".end"
    set deck [file join $rundir clock_$code.sp]
    write_file $deck [join $lines "\n"]
    return $deck
}

# ENTRY POINTS
proc characterise_front {rundir header netlist vdd} {
    char_require $rundir $header $netlist $vdd
    set cpu [dict create]

    set deck [char_front_deck $rundir $header $netlist $vdd]
    dict set cpu front [char_run $deck [list [file join $rundir transfer.txt] [file join $rundir pulse.txt]]]

    set deck [char_dac_deck $rundir $header $netlist $vdd]
    dict set cpu dac [char_run $deck [list [file join $rundir dac_sweep.txt]]]

    set deck [char_trip_ends_deck $rundir $header $netlist $vdd]
    dict set cpu trip_ends [char_run $deck {}]
    set deck [char_trip_deck $rundir $header $netlist $vdd]
    dict set cpu trip [char_run $deck {}]
    if {![regexp {\ntrip } [read_file [file join $rundir trip.log]]]} {
        fail "trip.sp printed no trip points (see [file join $rundir trip.log])"
    }
    return $cpu
}

# The slicer inputs draw no DC current, so the CTLE output common mode at the front deck's
# operating point is the one that the clock deck feeds its slicers.
proc char_common_mode {rundir} {
    set log [file join $rundir front.log]
    if {![file isfile $log]} {
        fail "no front.log in $rundir, so no CTLE common mode; run the front deck first"
    }
    return [figure [read_file $log] ctle_cm_v]
}

proc characterise_clock {rundir header netlist vdd code} {
    char_require $rundir $header $netlist $vdd
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        fail "DCA code must be an integer from 0 to 63, not '$code'"
    }
    set deck [char_clock_deck $rundir $header $netlist $vdd $code [char_common_mode $rundir]]
    return [dict create clock [char_run $deck [list [file join $rundir clock_$code.txt]]]]
}

proc characterise_dca {rundir header netlist vdd} {
    char_require $rundir $header $netlist $vdd
    set deck [char_dca_deck $rundir $header $netlist $vdd]
    return [dict create dca [char_run $deck [list [file join $rundir dca.txt]]]]
}

proc char_corner {header} {
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        return $::env(SIGNOFF_CORNER)
    }
    if {![regexp {^\*\s*(\S+)} [read_file $header] -> corner]} {
        fail "no corner name in $header"
    }
    return $corner
}

proc char_dca_timing {} {
    return [list --dca-first [expr {($::char_dca_first + $::char_dca_change) * 1e-9}] \
        --dca-hold [expr {$::char_dca_hold * 1e-9}] --dca-codes {*}$::char_dca_codes]
}

# Writes the duty table of the DCA run alone, which the logic's duty search needs before the
# clock deck can run at the code it finds.
proc characterise_duty_table {rundir header netlist vdd path} {
    python meas.characterise duty $rundir --corner [char_corner $header] --vdd $vdd --netlist $netlist \
        --out $path {*}[char_dca_timing]
}

# Writes char.json from the outputs in rundir, with the clock path at the given code.
proc characterise_record {rundir header netlist vdd code cpu} {
    set times {}
    dict for {deck seconds} $cpu { lappend times $deck=$seconds }
    set report [python meas.characterise assemble $rundir --corner [char_corner $header] --vdd $vdd \
        --header $header --netlist $netlist --code $code --launch $::char_launch --length $::char_record \
        {*}[char_dca_timing] --cpu {*}$times]
    puts $report
    set total 0.0
    dict for {deck seconds} $cpu { set total [expr {$total + $seconds}] }
    puts [format "cpu_characterise_s = %.1f" $total]
}

# Runs the block decks, which need no DCA code, and returns the CPU seconds of each.
proc characterise_blocks {rundir header netlist vdd} {
    set cpu [characterise_front $rundir $header $netlist $vdd]
    return [dict merge $cpu [characterise_dca $rundir $header $netlist $vdd]]
}

# Runs every deck with the clock path at one code, writes char.json and returns the CPU seconds.
proc characterise_all {rundir header netlist vdd code} {
    set cpu [characterise_blocks $rundir $header $netlist $vdd]
    set cpu [dict merge $cpu [characterise_clock $rundir $header $netlist $vdd $code]]
    characterise_record $rundir $header $netlist $vdd $code $cpu
    return $cpu
}

# STANDALONE RUN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set bench characterise
    set root [pwd]
    source [file join [file dirname [info script]] lib.tcl]
    set usage "usage: tclsh benches/characterise.tcl ?--code N? ?--only front|clock|dca?, with SIGNOFF_HEADER,\
        SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set as signoff sets them"
    set code 32
    set only all
    if {[llength $argv] % 2} {
        fail "[lindex $argv end] needs a value; $usage"
    }
    foreach {option value} $argv {
        switch -- $option {
            --code { set code $value }
            --only { set only $value }
            default { fail "unknown option $option; $usage" }
        }
    }
    set header [file normalize [require_file [require_env SIGNOFF_HEADER]]]
    set netlist [file normalize [require_file [require_env SIGNOFF_NETLIST]]]
    set rundir [file normalize [require_env SIGNOFF_DIR]]
    set vdd [require_env SIGNOFF_VDD]
    switch -- $only {
        all { characterise_all $rundir $header $netlist $vdd $code }
        front { characterise_front $rundir $header $netlist $vdd }
        clock { characterise_clock $rundir $header $netlist $vdd $code }
        dca { characterise_dca $rundir $header $netlist $vdd }
        default { fail "--only takes front, clock or dca, not '$only'; $usage" }
    }
}
