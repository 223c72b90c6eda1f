set char_trip_decisions {wide 7 ends 7 guided 5}
set char_trip_window {0.65e-9 20e-12 90e-12}

# TRIP POINTS
# The slicers sit on a replica of the lane's front end: termination, CTLE with its own MIM and
# drains, the spine and all seven slicers on ph0 and ph180. The code under test replaces the even
# slicer whose estimated RUN code is nearest, and the other six sit at their estimated RUN codes,
# so they decide around the trip point as they do in RUN. The codes run one after another on the
# same replica, because seven replicas in one matrix cost ten times as much.
#
# The trips step wherever the code under test passes a neighbour's threshold, so the table is
# pinned where training lands: each estimated RUN code and the codes either side of it are
# measured, with codes 0, 128 and 255. The ends take a wide bracket, each estimated RUN code a
# bracket scaled between the ends, and the codes either side a narrow one scaled from the RUN
# code's own trip. Brackets are scaled by the injected value at the trip, because the CTLE
# output compresses at a large input. A bracket that holds no trip is moved and widened.
#
# Except at the ends and 128, the first decision is made half a bracket nearer zero than the
# expected trip. Once the slicers
# clock, the CTLE output moves about 0.4 % further from zero than at its operating point, so a
# first decision at the expected trip leaves the later ones unable to come back within a
# millivolt of it.
#
# Each trip is found by successive approximation within one transient. A differential current
# into the CTLE outputs sets the input, and after each decision a behavioural integrator moves it
# by half the last step, so the CTLE's slow shelf never enters. The step follows the latch's own
# nodes during evaluation, which leaves the input 0.7 ns to settle before the next decision. The
# trip is read from the CTLE output sampled before each clock edge, between the highest input
# decided 0 and the lowest decided 1. The latch output is read just before the next edge,
# because at ss_cold it settles more than 0.4 ns after the clock. A decision depends slightly on
# the one before it, so these two can cross, and the span is then their overlap.
proc char_trip_slot {codes code} {
    set best ""
    foreach slot {e_up e_mid e_lo e_err} {
        set distance [expr {abs([dict get $codes $slot] - $code)}]
        if {$best eq "" || $distance < $nearest} {
            set best $slot
            set nearest $distance
        }
    }
    return $best
}

proc char_trip_deck {rundir header netlist vdd cm} {
    set report [python meas.trip_codes $rundir --launch $::char_launch --length $::char_record]
    set run [dict create]
    set plan {}
    foreach line [split $report "\n"] {
        if {[regexp {^([eo]_[a-z]+) (\d+)$} $line -> slot code]} { dict set run $slot $code }
        if {[regexp {^measure (\d+) (wide|ends|\d+) (\S+)$} $line -> code guide reference]} {
            lappend plan [list $code $guide $reference]
        }
    }
    foreach slot $::char_slicers {
        if {![dict exists $run $slot]} { fail "meas.trip_codes gave no code for $slot" }
    }
    if {![llength $plan]} { fail "meas.trip_codes gave no codes to measure" }

    set decisions [tcl::mathfunc::max {*}[dict values $::char_trip_decisions]]
    set half [expr {$vdd / 2.0}]
    lassign $::char_trip_window start ramp flat
    set lines [list "* Jacova characterisation: slicer trip points on the lane's front end" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"[char_level rx_slicer]\"" "" \
        "* SUPPLY AND REFERENCE" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd iref 100u" \
        "xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias" \
        "cw_iref iref vss 10f" "cw_ictle ictle vss 8f" "cw_idca idca vss 15f" "" \
        "* IDLE LINE, PADS, TERMINATION AND CTLE" "vline line 0 1.2" \
        "rline_p line pad_p 50" "rline_n line pad_n 50" \
        "xpad_p pad_p core_p vdd vss rx_pad" "xpad_n pad_n core_n vdd vss rx_pad" \
        "vshort short 0 0" "xbuf_short short vss vss vdd vdd short_core sky130_fd_sc_hd__buf_1" \
        "xterm core_p core_n short_core vdd vss rx_term" \
        "cw_core_p core_p vss 12f" "cw_core_n core_n vss 12f" \
        "xctle core_p core_n ctle_p ctle_n ictle vdd vss ctle" \
        "cw_ctle_p ctle_p vss 30f" "cw_ctle_n ctle_n vss 30f" "" \
        "* CLOCK" \
        "vclock clock_source 0 pulse(0 $vdd 0.1n 50p 50p 450p 1n)" "rclock clock_source clock_pin 50" \
        "xin_clock clock_pin vss vss vdd vdd clock_buf sky130_fd_sc_hd__clkbuf_2" \
        "xsplit clock_buf ph0 ph180 sample0 sample180 early0 early180 vdd vss clk_buf" \
        "cw_ph0 ph0 vss 40f" "cw_ph180 ph180 vss 40f" \
        "cw_sample0 sample0 vss 2f" "cw_sample180 sample180 vss 2f" \
        "cw_early0 early0 vss 2f" "cw_early180 early180 vss 2f" "" "* SLICERS"]
    set index 0
    set picked {}
    foreach slot $::char_slicers {
        set bits {}
        foreach bit [char_bits [dict get $run $slot]] {
            lappend lines "vbit_${slot}_[llength $bits] bit_${slot}_[llength $bits] 0 [expr {$bit ? $vdd : 0}]"
            lappend bits bit_${slot}_[llength $bits]
        }
        set clock [expr {[string index $slot 0] eq "e" ? "ph0" : "ph180"}]
        lappend lines "xs_$slot ctle_p ctle_n $clock [join $bits { }] idac$index s_$slot sb_$slot vdd vss rx_slicer" \
            "cw_idac$index idac$index vss 10f" "cw_s_$slot s_$slot vss 4f" \
            "xshift_$slot s_$slot $clock shift_$slot vdd vss tspc_dff"
        if {$clock eq "ph0"} {
            lappend lines "vpick_$slot pick_$slot 0 0"
            lappend picked "(v(xs_$slot.xslicer.yb) - v(xs_$slot.xslicer.ya))*v(pick_$slot)"
        }
        incr index
    }

    # After decision k the integrator moves by 2^-(k+1) of the bracket's half width.
    set points [list 0 0]
    for {set step 0} {$step < $decisions - 1} {incr step} {
        set level [expr {pow(2.0, -($step + 1)) / ($ramp + $flat)}]
        set begin [expr {0.1e-9 + $step * 1e-9 + $start}]
        lappend points [format %.4e $begin] 0 [format %.4e [expr {$begin + $ramp}]] $level \
            [format %.4e [expr {$begin + $ramp + $flat}]] $level [format %.4e [expr {$begin + 2 * $ramp + $flat}]] 0
    }
    lappend lines "" "* SUCCESSIVE APPROXIMATION" "vwindow window 0 pwl([join $points { }])" \
        "vcentre centre 0 dc 0.1" "vwidth width 0 dc 0" "vgain gain 0 dc 1m" \
        "csar sar 0 1" "rsar sar 0 1k" \
        "bsar 0 sar i = v(window)*v(width)*(1 - 2*u([join $picked { + }]))" \
        "binject ctle_n ctle_p i = v(gain)*(v(centre) + v(sar))"

    # The injection is scaled by the output resistance at the operating point, so that the
    # target is close to the differential output. The bracket is read from the output itself,
    # so the scale needs no precision.
    lappend lines "" ".control" "op" \
        "let resistance = (v(ctle_p) - v(ctle_n))/(v(gain)*v(centre))" "set resistance = \"\$&resistance\"" \
        "let cm = (v(ctle_p) + v(ctle_n))/2" "set cm = \"\$&cm\"" \
        "destroy all" "alter @vgain\[dc\] = 1/\$resistance"
    foreach entry $plan {
        lassign $entry code guide reference
        set subject [char_trip_slot $run $code]
        lappend lines "" "* CODE $code AS $subject, GUIDED BY $guide"
        foreach slot {e_up e_mid e_lo e_err} {
            set value [expr {$slot eq $subject ? $code : [dict get $run $slot]}]
            set bit 0
            foreach level [char_bits $value] {
                lappend lines "alter @vbit_${slot}_$bit\[dc\] = [expr {$level ? $vdd : 0}]"
                incr bit
            }
            lappend lines "alter @vpick_$slot\[dc\] = [expr {$slot eq $subject ? 1 : 0}]"
        }
        switch -- $guide {
            wide {
                set count [dict get $::char_trip_decisions wide]
                lappend lines "let centre = $reference" "let width = 0.004 + 0.08*abs($reference)"
            }
            ends {
                set count [dict get $::char_trip_decisions ends]
                lappend lines "let centre = injected_low + (injected_high - injected_low)*($reference - reference_low)/(reference_high - reference_low)" \
                    "let width = 0.002 + 0.04*abs($reference)"
            }
            default {
                set count [dict get $::char_trip_decisions guided]
                lappend lines "let centre = injected_$guide*$reference/reference_$guide" \
                    "let width = 0.0015 + 0.008*abs($reference)"
            }
        }
        set stop [expr {$count * 1e-9 + 0.7e-9}]
        set inward [expr {$guide eq "wide" ? "" : ($reference < 0 ? "+ width/2" : "- width/2")}]
        lappend lines "let centre = centre $inward" "let tries = 0" "let open = 1" "while open > 0" \
            "  if tries > 2" "    echo \"error: the trip point of code $code stayed outside its bracket after three tries\"" \
            "    quit 1" "  end" \
            "  alter @vcentre\[dc\] = centre" "  alter @vwidth\[dc\] = width" \
            "  tran 20p [format %.4e $stop]" \
            "  let ref = v(xs_$subject.refp)\[0\] - v(xs_$subject.refn)\[0\]" "  set ref = \"\$&ref\"" \
            "  let input = v(ctle_p) - v(ctle_n)" "  let injection = v(centre) + v(sar)"
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "  meas tran edge when v(ph0)=$half rise=[expr {$k + 1}]" \
                "  let before = edge - 40e-12" "  let after = edge + 900e-12" \
                "  set before = \"\$&before\"" "  set after = \"\$&after\"" \
                "  meas tran u$k find input at=\$before" "  set u$k = \"\$&u$k\"" \
                "  meas tran j$k find injection at=\$before" "  set j$k = \"\$&j$k\"" \
                "  meas tran d$k find v(s_$subject) at=\$after" "  set d$k = \"\$&d$k\""
        }
        lappend lines "  destroy all" "  let low = -10" "  let high = 10" "  let injected_below = 0" "  let injected_above = 0"
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "  if \$d$k > $half" "    if \$u$k < high" "      let high = \$u$k" "      let injected_above = \$j$k" "    end" \
                "  else" "    if \$u$k > low" "      let low = \$u$k" "      let injected_below = \$j$k" "    end" "  end"
        }
        lappend lines "  let open = 0" \
            "  if high > 9" "    let centre = centre + width" "    let width = 2*width" "    let open = 1" "  end" \
            "  if low < -9" "    let centre = centre - width" "    let width = 2*width" "    let open = 1" "  end" \
            "  let tries = tries + 1" "end" \
            "let trip = (low + high)/2" "let span = abs(high - low)" \
            "let injected_$code = (injected_below + injected_above)/2" "let reference_$code = $reference"
        if {$guide eq "wide" && $code == 0} {
            lappend lines "let injected_low = injected_$code" "let reference_low = $reference"
        }
        if {$guide eq "wide" && $code == 255} {
            lappend lines "let injected_high = injected_$code" "let reference_high = $reference"
        }
        lappend lines "echo \"trip $code \$ref \$&trip \$&span\"" \
            "echo \"trip_place $code $subject $guide tries \$&tries\""
    }
    lappend lines "echo \"trip_neighbours [join [lmap slot $::char_slicers {string cat $slot=[dict get $run $slot]}] { }]\"" \
        "echo \"trip_output_cm \$cm resistance \$resistance\"" "quit 0" ".endc" ".end"
    set deck [file join $rundir trip.sp]
    write_file $deck [join $lines "\n"]
    return $deck
}
