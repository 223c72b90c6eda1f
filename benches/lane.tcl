#!/usr/bin/env tclsh
# Usage: tclsh benches/lane.tcl ?--top rx_lane|rx_lane_ideal?
# Needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, as signoff sets them.

set bench lane
set root [pwd]
source [file join [file dirname [info script]] lib.tcl]

# SETTINGS
set top rx_lane
foreach {option value} $argv {
    switch -- $option {
        --top { set top $value }
        default { fail "unknown option $option" }
    }
}
set header [file normalize [require_file [require_env SIGNOFF_HEADER]]]
set netlist [file normalize [require_file [require_env SIGNOFF_NETLIST]]]
set rundir [file normalize [require_env SIGNOFF_DIR]]
set vdd [require_env SIGNOFF_VDD]
file mkdir $rundir

set ui 500e-12
set preamble 12
set symbols 127
set flush 18
set first_edge 1e-9

# Netlists above the leaf cells
if {$top eq "rx_lane"} {
    set levels {}
    foreach level {rx_slicer demux4 clock_path rx_lane} {
        lappend levels [require_file [file join $root spice $level.spice]]
    }
} elseif {$top eq "rx_lane_ideal"} {
    set levels [list [require_file [file join $root benches behavioural rx_lane_ideal.spice]]]
} else {
    fail "unknown top $top"
}
set channel [require_file [file join $root build channel channel.spice]]

# DAC AND DCA CODES
set codes [figures [python meas.codes]]
foreach name {thr_e_up thr_e_mid thr_e_lo thr_e_err thr_o_up thr_o_mid thr_o_lo dca} {
    if {![dict exists $codes ${name}_code]} {
        fail "meas.codes printed no ${name}_code"
    }
}

proc code_sources {codes vdd} {
    set lines {}
    foreach slicer {e_up e_mid e_lo e_err o_up o_mid o_lo} {
        set code [dict get $codes thr_${slicer}_code]
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            lappend lines "vthr_${slicer}_d$bit thr_${slicer}_d$bit 0 $level"
        }
    }
    set bits [dca_bits [dict get $codes dca_code]]
    for {set bit 0} {$bit < 64} {incr bit} {
        set level [expr {[lindex $bits $bit] ? $vdd : 0}]
        lappend lines "vdca_ctl$bit dca_ctl$bit 0 $level"
    }
    return [join $lines "\n"]
}

proc lane_ports {} {
    set ports {padp padn short ck1g ck250 ckasync iref}
    foreach slicer {e_up e_mid e_lo e_err o_up o_mid o_lo} {
        for {set bit 0} {$bit < 8} {incr bit} { lappend ports thr_${slicer}_d$bit }
    }
    for {set bit 0} {$bit < 64} {incr bit} { lappend ports dca_ctl$bit }
    foreach slicer {e_up e_mid e_lo e_err o_up o_mid o_lo} {
        for {set bit 0} {$bit < 4} {incr bit} { lappend ports q_${slicer}$bit }
    }
    # ngspice reads a node past the 100th on an instance line as a .param of that name,
    # so the supply nodes must not be called vdd and vss here.
    lappend ports dcm_q supply 0
    return $ports
}

proc output_vectors {} {
    set vectors {}
    foreach slicer {e_up e_mid e_lo e_err o_up o_mid o_lo} {
        for {set bit 0} {$bit < 4} {incr bit} { lappend vectors q_${slicer}$bit }
    }
    return $vectors
}

# One deck for the pulse run and the PRBS run; only the transmitter and the length differ.
proc lane_deck {title transmitter tstop wave} {
    global header netlist levels channel codes vdd top first_edge
    set lines [list "* $title" ".include $header" ".include $netlist"]
    foreach level $levels { lappend lines ".include $level" }
    lappend lines ".include $channel" "" \
        "* SUPPLY" "vsupply supply 0 $vdd" "" \
        "* TRANSMITTER" $transmitter \
        "rtxp txp_open txp 50" "rtxn txn_open txn 50" \
        "xchannel txp txn padp padn channel" "" \
        "* CLOCKS" \
        "vck1g ck1g_source 0 pulse(0 $vdd $first_edge 50p 50p 450p 1n)" \
        "rck1g ck1g_source ck1g 50" \
        "vck250 ck250_source 0 pulse(0 $vdd $first_edge 50p 50p 1950p 4n)" \
        "rck250 ck250_source ck250 50" \
        "vck125 ck125_source 0 pulse(0 $vdd $first_edge 50p 50p 3950p 8n)" \
        "rck125 ck125_source ck125 50" \
        "cck125 ck125 0 20f" \
        "vckasync ckasync_source 0 pulse(0 $vdd 3.3n 50p 50p 5.259017n 10.618034n)" \
        "rckasync ckasync_source ckasync 50" "" \
        "* REFERENCE CURRENT" "iref supply iref 100u" "" \
        "* CONTROLS" "vshort short 0 0" [code_sources $codes $vdd] "" \
        "* LANE" "xlane [join [lane_ports] { }] $top" "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option noinit" "option klu" \
        "tran 20p $tstop" \
        "let ctle_p = v(xlane.ctle_p)" "let ctle_n = v(xlane.ctle_n)" \
        "let ph0 = v(xlane.ph0)" "let ph180 = v(xlane.ph180)" \
        "let ld_even = v(xlane.ld_even)" "let ld_odd = v(xlane.ld_odd)" \
        "let ivdd = -i(vsupply)"
    set outputs {}
    foreach vector [output_vectors] {
        lappend lines "let $vector = v($vector)"
        lappend outputs $vector
    }
    if {$top eq "rx_lane"} {
        lappend lines "let ck1g = v(ck1g)" "let ck250 = v(ck250)" \
            "let ck250_buf = v(xlane.xclock.ck250_buf)" "let retimer_clock = v(xlane.xclock.sample0)"
        lappend outputs ck1g ck250 ck250_buf retimer_clock
    }
    lappend lines "wrdata $wave ctle_p ctle_n ph0 ph180 ld_even ld_odd [join $outputs { }] ivdd" \
        "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# PULSE RUN
# One outer-level symbol on a quiet line gives the front end's pulse response and the
# clock path's phase at this corner; the launch delay of the PRBS run follows from both.
set pulse_start 2e-9
set rise 35e-12
set t1 $pulse_start
set t2 [expr {$pulse_start + $rise}]
set t3 [expr {$pulse_start + $ui}]
set t4 [expr {$pulse_start + $ui + $rise}]
set transmitter [join [list \
    "vtxp txp_open 0 pwl(0 1.2 $t1 1.2 $t2 1.5 $t3 1.5 $t4 1.2)" \
    "vtxn txn_open 0 pwl(0 1.2 $t1 1.2 $t2 0.9 $t3 0.9 $t4 1.2)"] "\n"]
set pulse_wave [file join $rundir pulse.txt]
write_file [file join $rundir pulse.sp] [lane_deck "Jacova lane, pulse run" $transmitter 19n $pulse_wave]
set cpu_pulse [run_ngspice [file join $rundir pulse.sp] [file join $rundir pulse.log]]
set launch_report [python meas.launch --wave $pulse_wave --pulse-start $pulse_start --ui $ui --vdd $vdd]
set launch [figures $launch_report]
if {![dict exists $launch launch_delay_ns]} {
    fail "meas.launch printed no launch_delay_ns"
}
set launch_delay [expr {[dict get $launch launch_delay_ns] * 1e-9}]

# PRBS RUN
python meas.stimulus --out $rundir --preamble $preamble --symbols $symbols --flush $flush --launch-delay $launch_delay --ui $ui
set transmitter [read_file [require_file [file join $rundir tx.inc]]]
set tstop [expr {$launch_delay + ($preamble + $symbols + $flush) * $ui + 10e-9}]
set prbs_wave [file join $rundir lane.txt]
write_file [file join $rundir lane.sp] [lane_deck "Jacova lane, PRBS7 PAM4" $transmitter $tstop $prbs_wave]
set cpu_lane [run_ngspice [file join $rundir lane.sp] [file join $rundir lane.log]]
set report [python meas.lane_report --wave $prbs_wave --sent [file join $rundir sent.json] --vdd $vdd --ui $ui]
if {$top eq "rx_lane"} {
    append report "\n" [python meas.clock_x --wave $prbs_wave --vdd $vdd]
}

# FIGURES
puts $launch_report
puts $report
puts "cpu_pulse_s = [format %.1f $cpu_pulse]"
puts "cpu_lane_s = [format %.1f $cpu_lane]"
puts "cpu_s = [format %.1f [expr {$cpu_pulse + $cpu_lane}]]"
