set char_trip_halvings {wide 4 ends 3 middle 2 guided 2}
set char_trip_passes 3
set char_trip_hysteresis 6e-3
set char_trip_overdrive 12e-3
set char_trip_warm_up 30e-3
set char_trip_step 20p
set char_trip_window {0.65e-9 20e-12 90e-12}
set char_trip_parking {o_up o_lo o_mid o_up o_lo o_up}

# TRIP POINTS
# The slicers sit on a replica of the lane's front end: termination, CTLE with its own MIM and
# drains, the spine and all seven slicers on ph0 and ph180. The code under test replaces the even
# slicer whose estimated RUN code is nearest, and the other six sit at their estimated RUN codes,
# so they decide around the trip point as they do in RUN. The odd slicer of the same role samples
# the next target at its own threshold, where in the lane it sees another data symbol, and its
# slow decisions kick the input. It is moved to the RUN code of another role for that code, so it
# decides firmly. The codes run one after another on the same replica.
#
# Each DAC is replaced by its Thevenin equivalent: the sweep's refp and refn behind the DAC's own
# load resistors, with its MIM and route capacitance. The reference nodes then settle and take
# kickback as in the DAC, whose switches add only a few femtofarads there. Against seven
# transistor DACs the trips agree within 0.04 mV where the search takes the same path, at half
# the cost.
#
# The demultiplexer flop behind each slicer is its input charge: 1.5 fF on the slicer output and
# 3.5 fF on the clock, from a rising edge into a TSPC flop at tt, ss_cold and ff_cold. The clock
# edge sets how the two pairs share the tail current, so its load moves the trip by 1 to 3 mV,
# and the charge keeps it. Against the seven flops the trips agree within 0.9 mV at ff_cold, at
# 60 % of the cost.
#
# Codes 0 and 255 run first, in a deck of their own. Their ratio of trip to refp - refn (0.955
# at ss_cold to 1.14 at ff_hot) places the estimated RUN codes for the second deck. It measures
# code 128, each estimated RUN code of e_lo, e_up and e_err and the codes either side of it,
# because the trips step wherever the code under test passes a neighbour's threshold, and the
# table is only claimed where training lands. Code 255 takes a wide bracket and code 0 one scaled
# from it, each estimated RUN code a bracket scaled between the ends, and the codes either side a
# narrow one scaled from the RUN code's own trip. Brackets are scaled by the injected value at
# the trip, because the CTLE output compresses at a large input.
#
# The clock kicks refp - refn about 1.2 mV below its operating point on the first cycle, and it
# recovers with the time constant of the DAC's load (about 9 ns), so a trip would move with the
# time a decision is made. Every decision's input is referred to the operating point's
# refp - refn through the measured ratio, and the search steers on that referred input. The
# lane's clocked reference settles 0.2 to 0.4 mV below the operating point, which leaves the table
# a gain error of 0.2 % at most. The first decision after the operating point is weak even 10 mV
# from the trip at ss_cold, so every pass starts with a decision 30 mV below its bracket that
# counts for nothing.
#
# A decision made slowly near the trip moves the next trip by up to 5 mV at ss_cold. In the lane
# the previous decision is a data symbol well clear of the threshold, so every test decision
# here follows a history decision made 12 mV below the test input for a 0 and 12 mV above it for
# a 1. The trip is the mean of the trips after a 0 and after a 1, and their difference is
# printed. The history input has not settled at the next edge. A fixed step leaves the same error
# after every history decision of one kind, with opposite signs after a 0 and a 1, so it cancels
# in the mean. While the brackets are wide, a decision after one history also narrows the other
# bracket to within 6 mV, and the deck fails if the two trips lie further apart than that.
#
# Each pass is one transient that stops after every decision. A differential current into the
# CTLE outputs sets the input, and after each decision a behavioural integrator moves it to the
# next target, so the CTLE's slow shelf never enters. The next target is chosen from the latch
# nodes during evaluation, because at ss_cold the slicer output settles too late for that. The
# trip itself comes from the settled outputs, read just before the next edge, and from the CTLE
# output 40 ps before each edge: between the highest input of a history decided 0 and its lowest
# decided 1. Repeated decisions can cross, and the span is then their overlap. A side left
# unseen is widened in a further pass, up to three.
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

# refp and refn of the DAC at every code, from the sweep at the operating point, which steps the
# code in Gray order.
proc char_trip_sweep {rundir} {
    set path [file join $rundir dac_sweep.txt]
    if {![file isfile $path]} { fail "no dac_sweep.txt in $rundir; run the DAC sweep first" }
    set table [dict create]
    foreach line [lrange [split [string trim [read_file $path]] "\n"] 1 end] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]} {
            fail "dac_sweep.txt: line '$line' is not a code with refp and refn"
        }
        dict set table [expr {round([lindex $line 1])}] [lrange $line 2 3]
    }
    set sweep {}
    for {set code 0} {$code < 256} {incr code} {
        if {![dict exists $table $code]} { fail "dac_sweep.txt has no code $code" }
        lappend sweep [dict get $table $code]
    }
    return $sweep
}

# The estimated RUN codes and the codes to measure, from meas.trip_codes with the given options.
proc char_trip_plan {rundir args} {
    set report [python meas.trip_codes $rundir --launch $::char_launch --length $::char_record {*}$args]
    set run [dict create]
    set plan {}
    foreach line [split $report "\n"] {
        if {[regexp {^([eo]_[a-z]+) (\d+)$} $line -> slot code]} { dict set run $slot $code }
        regexp {^gain (\S+)$} $line -> gain
        if {[regexp {^measure (\d+) (wide|ends|\d+) (\S+)$} $line -> code guide reference]} {
            lappend plan [list $code $guide $reference]
        }
    }
    foreach slot $::char_slicers {
        if {![dict exists $run $slot]} { fail "meas.trip_codes gave no code for $slot" }
    }
    if {![llength $plan] || ![info exists gain]} { fail "meas.trip_codes gave no gain or no codes to measure" }
    return [list $run $plan $gain]
}

proc char_trip_ends_deck {rundir header netlist vdd} {
    lassign [char_trip_plan $rundir] run plan gain
    return [char_trip_write $rundir $header $netlist $vdd trip_ends $run $plan $gain {}]
}

# The other codes are placed with the trip-to-reference ratio of codes 0 and 255, and their
# brackets are scaled from the injected values there. The lines of the ends are repeated, so
# that trip.log holds every trip point.
proc char_trip_deck {rundir header netlist vdd} {
    set log [file join $rundir trip_ends.log]
    if {![file isfile $log]} { fail "no trip_ends.log in $rundir; run the deck of codes 0 and 255 first" }
    set repeated {}
    foreach line [split [read_file $log] "\n"] {
        if {[regexp {^trip (\d+) (\S+) (\S+) \S+$} $line -> code reference trip]} {
            dict set ends $code [list $reference $trip]
        }
        if {[regexp {^trip_injected (\d+) (\S+)$} $line -> code injected]} { dict set injection $code $injected }
        if {[regexp {^trip(_history|_place)? } $line]} { lappend repeated "echo \"$line\"" }
    }
    foreach code {0 255} {
        if {![info exists ends] || ![dict exists $ends $code] || ![info exists injection] || ![dict exists $injection $code]} {
            fail "trip_ends.log gives no trip point and injection at code $code"
        }
    }
    lassign [dict get $ends 0] reference_low trip_low
    lassign [dict get $ends 255] reference_high trip_high
    set gain [expr {($trip_high - $trip_low) / ($reference_high - $reference_low)}]
    lassign [char_trip_plan $rundir --gain $gain] run plan gain
    lappend repeated "echo \"trip_gain $gain\"" \
        "let injected_low = [dict get $injection 0]" "let reference_low = $reference_low" \
        "let injected_high = [dict get $injection 255]" "let reference_high = $reference_high" \
        "let injected_zero = injected_low - (injected_high - injected_low)*reference_low/(reference_high - reference_low)"
    return [char_trip_write $rundir $header $netlist $vdd trip $run $plan $gain $repeated]
}

# The lane's front end up to the slicers, behind the given line sources: bias, pads,
# termination, CTLE, and the clock split with its wire loads.
proc char_trip_front_end {vdd line} {
    return [list "* SUPPLY AND REFERENCE" "vsupply vdd 0 $vdd" "vground vss 0 0" "iref vdd iref 100u" \
        "xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias" \
        "cw_iref iref vss 10f" "cw_ictle ictle vss 8f" "cw_idca idca vss 15f" "" \
        "* LINE, PADS, TERMINATION AND CTLE" {*}$line \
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
        "cw_early0 early0 vss 2f" "cw_early180 early180 vss 2f"]
}

proc char_trip_write {rundir header netlist vdd name run plan gain prelude} {
    set cycles [expr {4 * [tcl::mathfunc::max {*}[dict values $::char_trip_halvings]] + 12}]
    set half [expr {$vdd / 2.0}]
    lassign $::char_trip_window start ramp flat
    set lines [list "* Jacova characterisation: slicer trip points on the lane's front end" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        {*}[char_trip_front_end $vdd {"vline line 0 1.2" "rline_p line pad_p 50" "rline_n line pad_n 50"}] \
        "" "* SLICERS"]
    set sweep [char_trip_sweep $rundir]
    lappend lines ".subckt trip_slicer inp inn clk target_p target_n q qb vdd vss" \
        "xr_p refp target_p vss sky130_fd_pr__res_high_po_1p41 L=62 mult=1 m=1" \
        "xc_p refp vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1" \
        "xr_n refn target_n vss sky130_fd_pr__res_high_po_1p41 L=62 mult=1 m=1" \
        "xc_n refn vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1" \
        "cw_refp refp vss 5f" "cw_refn refn vss 5f" \
        "xslicer inp inn refp refn clk q qb vdd vss slicer" ".ends" ""
    foreach slot $::char_slicers {
        lassign [lindex $sweep [dict get $run $slot]] positive negative
        set clock [expr {[string index $slot 0] eq "e" ? "ph0" : "ph180"}]
        lappend lines "vtarget_p_$slot target_p_$slot 0 $positive" "vtarget_n_$slot target_n_$slot 0 $negative" \
            "xs_$slot ctle_p ctle_n $clock target_p_$slot target_n_$slot s_$slot sb_$slot vdd vss trip_slicer" \
            "cw_s_$slot s_$slot vss 4f" "cflop_$slot s_$slot vss 1.5f" "cflop_clock_$slot $clock vss 3.5f"
    }

    # The integrator moves the input by v(delta) in the window after each decision.
    set points [list 0 0]
    set level [expr {1.0 / ($ramp + $flat)}]
    for {set cycle 0} {$cycle < $cycles - 1} {incr cycle} {
        set begin [expr {0.1e-9 + $cycle * 1e-9 + $start}]
        lappend points [format %.4e $begin] 0 [format %.4e [expr {$begin + $ramp}]] $level \
            [format %.4e [expr {$begin + $ramp + $flat}]] $level [format %.4e [expr {$begin + 2 * $ramp + $flat}]] 0
    }
    lappend lines "" "* SEARCH" "vwindow window 0 pwl([join $points { }])" \
        "vcentre centre 0 dc 0.1" "vdelta delta 0 dc 0" "vgain gain 0 dc 1m" \
        "csar sar 0 1" "rsar sar 0 1k" \
        "bsar 0 sar i = v(window)*v(delta)" \
        "binject ctle_n ctle_p i = v(gain)*(v(centre) + v(sar))"

    # The injection is scaled by the output resistance at the operating point, so that the
    # target is close to the differential output. The bracket is read from the output itself,
    # so the scale needs no precision.
    lappend lines "" ".control" "op" \
        "let resistance = (v(ctle_p) - v(ctle_n))/(v(gain)*v(centre))" "set resistance = \"\$&resistance\"" \
        "let cm = (v(ctle_p) + v(ctle_n))/2" "set cm = \"\$&cm\"" \
        "destroy all" "alter @vgain\[dc\] = 1/\$resistance" {*}$prelude
    foreach entry $plan {
        lassign $entry code guide reference
        set subject [char_trip_slot $run $code]
        if {$guide eq "ends" && abs($reference) < 0.01} { set guide middle }
        set halvings [dict get $::char_trip_halvings [expr {$guide in {wide ends middle} ? $guide : "guided"}]]
        if {$guide eq "wide" && abs($reference) > 0.1} { incr halvings }
        set count [expr {4 * $halvings + 6}]
        lappend lines "" "* CODE $code AS $subject, GUIDED BY $guide"
        set codes $run
        dict set codes $subject $code
        set twin o_[string range $subject 2 end]
        if {[dict exists $::char_trip_parking $twin]} {
            dict set codes $twin [dict get $run [dict get $::char_trip_parking $twin]]
        }
        foreach slot $::char_slicers {
            lassign [lindex $sweep [dict get $codes $slot]] positive negative
            lappend lines "alter @vtarget_p_$slot\[dc\] = $positive" "alter @vtarget_n_$slot\[dc\] = $negative"
        }
        switch -- $guide {
            wide {
                lappend lines "let centre = $reference" "let width = 0.004 + 0.12*abs($reference)"
            }
            ends {
                lappend lines "let centre = injected_low + (injected_high - injected_low)*($reference - reference_low)/(reference_high - reference_low)" \
                    "let width = 0.002 + 0.016*abs($reference)"
            }
            middle {
                lappend lines "let centre = injected_zero" "let width = 0.004"
            }
            default {
                lappend lines "let centre = injected_$guide*$reference/reference_$guide" "let width = 0.0015 + 0.008*abs($reference)"
                if {$guide ne 255} {
                    lappend lines "let centre = injected_zero + (injected_$guide - injected_zero)*$reference/reference_$guide" \
                        "let width = 0.0015 + 0.008*abs($reference)"
                }
            }
        }
        set inward [expr {$guide ne "ends" ? "" : ($reference < 0 ? "+ width/4" : "- width/4")}]
        set latch "v(xs_$subject.xslicer.yb) - v(xs_$subject.xslicer.ya)"
        lappend lines "let centre = centre $inward" \
            "let resolution = width/[expr {1 << $halvings}]" "let margin = 2*resolution" \
            "let low0 = centre - width/2" "let high0 = centre + width/2" "let low1 = low0" "let high1 = high0" \
            "let seen_low0 = 0" "let seen_high0 = 0" "let seen_low1 = 0" "let seen_high1 = 0" \
            "let input_low0 = -10" "let input_high0 = 10" "let input_low1 = -10" "let input_high1 = 10" \
            "let injected_low0 = 0" "let injected_high0 = 0" "let injected_low1 = 0" "let injected_high1 = 0" \
            "let ref = 0" "let droop = 0" "let decisions = 0" "let misread = 0" "let overdrive = $::char_trip_overdrive" "let hysteresis_limit = $::char_trip_hysteresis" "let passes = 0" "let open = 1" \
            "while open > 0" \
            "  let target = low0 - overdrive - $::char_trip_warm_up" "  let previous = 0" "  let role = 1" "  let active = 1" \
            "  alter @vcentre\[dc\] = target" "  alter @vdelta\[dc\] = 0" "  let run = 0" "  let push = 1" "  delete all"
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            lappend lines "let input_c$cycle = 0" "let target_c$cycle = 0" "let early_c$cycle = 0" "let role_c$cycle = 0"
        }
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            lappend lines "  stop when time = [format %.4e [expr {0.1e-9 + $cycle * 1e-9 + $start}]]"
        }
        lappend lines "  tran $::char_trip_step [format %.4e [expr {0.1e-9 + ($count - 1) * 1e-9 + 1.45e-9}]]"
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            if {$cycle > 0} { lappend lines "  if active > 0" "    resume" "  end" }
            lappend lines "  if active > 0" \
                "    let latch = $latch" "    let decision = latch\[length(latch) - 1\]" \
                "    meas tran edge when v(ph0)=$half rise=[expr {$cycle + 1}]" \
                "    let before = edge - 40e-12" "    set before = \"\$&before\"" \
                "    let difference = v(ctle_p) - v(ctle_n)" "    meas tran input find difference at=\$before" \
                "    let refdiff = v(xs_$subject.refp) - v(xs_$subject.refn)" "    meas tran present find refdiff at=\$before"
            if {$cycle == 0} {
                lappend lines "    let ref = refdiff\[0\]"
            }
            lappend lines "    if abs(present - ref) > droop" "      let droop = abs(present - ref)" "    end" \
                "    let decisions = decisions + 1" "    let run = run + 1" \
                "    let correction = $gain*(ref - present)" "    let placed = target + correction" \
                "    let input_c$cycle = input + correction" "    let target_c$cycle = placed" "    let early_c$cycle = decision" "    let role_c$cycle = role"
            foreach history {0 1} {
                lappend lines "    if role*(previous + 1) = [expr {1 + $history}]" \
                    "      if decision > 0" \
                    "        if placed < high$history" "          let high$history = placed" "        end" \
                    "        let seen_high$history = 1" \
                    "      else" \
                    "        if placed > low$history" "          let low$history = placed" "        end" \
                    "        let seen_low$history = 1" \
                    "      end" \
                    "    end"
            }
            foreach {history other} {0 1 1 0} {
                lappend lines "    if role*(previous + 1) = [expr {1 + $history}]" \
                    "      if decision > 0" \
                    "        if placed + hysteresis_limit < high$other" "          let high$other = placed + hysteresis_limit" "          let seen_high$other = 1" "        end" \
                    "      else" \
                    "        if placed - hysteresis_limit > low$other" "          let low$other = placed - hysteresis_limit" "          let seen_low$other = 1" "        end" \
                    "      end" \
                    "    end"
            }
            # A bracket that closes on an edge it has not seen is widened on that side.
            foreach history {0 1} {
                lappend lines "    if high$history - low$history < resolution*1.001" \
                    "      if seen_low$history < 0.5" "        let low$history = low$history - width/2" "      end" \
                    "      if seen_high$history < 0.5" "        let high$history = high$history + width/2" "      end" \
                    "    end"
            }
            lappend lines "    echo \"trip_decision $code [expr {$cycle + 1}] role \$&role planned \$&previous input \$&input decision \$&decision\""
            # A test follows each history decision, made well beyond both brackets, and tests the
            # trip that follows it. After a test the wider bracket gets the next history.
            lappend lines "    let next = placed" "    let active = 1" \
                "    if role > 0.5" \
                "      let role = 0" \
                "      let previous = 1" \
                "      if high0 - low0 > high1 - low1" "        let previous = 0" "      end" \
                "      if high0 - low0 < resolution*1.001" "        if high1 - low1 < resolution*1.001" "          let active = 0" "        end" "      end" \
                "      if previous > 0.5" \
                "        let next = (low1 + high1)/2 + overdrive" \
                "      else" \
                "        let next = (low0 + high0)/2 - overdrive" \
                "      end" \
                "    else" \
                "      let role = 1" \
                "      if previous > 0.5" "        let next = (low1 + high1)/2" "      else" "        let next = (low0 + high0)/2" "      end" \
                "    end" \
                "    alter @vdelta\[dc\] = next - correction - target" "    let target = next - correction" \
                "    if active < 0.5" "      let finish = edge + 950e-12" "      set finish = \"\$&finish\"" \
                "      stop when time = \$finish" "      resume" "    end" \
                "  end"
        }
        lappend lines "  if active > 0" "    resume" "  end" "  let label = -1"
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            lappend lines "  if run > $cycle" \
                "    meas tran edge when v(ph0)=$half rise=[expr {$cycle + 1}]" \
                "    let after = edge + 900e-12" "    set after = \"\$&after\"" \
                "    meas tran final find v(s_$subject) at=\$after" \
                "    let truth = 0" "    if final > $half" "      let truth = 1" "    end" \
                "    let early = 0" "    if early_c$cycle > 0" "      let early = 1" "    end" \
                "    if abs(early - truth) > 0.5" "      let misread = misread + 1" "    end"
            foreach history {0 1} {
                lappend lines "    if role_c$cycle*(label + 1) = [expr {1 + $history}]" \
                    "      if truth > 0.5" \
                    "        if input_c$cycle < input_high$history" "          let input_high$history = input_c$cycle" "          let injected_high$history = target_c$cycle" "        end" \
                    "      else" \
                    "        if input_c$cycle > input_low$history" "          let input_low$history = input_c$cycle" "          let injected_low$history = target_c$cycle" "        end" \
                    "      end" \
                    "    end"
            }
            lappend lines "    let label = truth" "  end"
        }
        # The early read only steers. A side that the settled decisions leave unseen is reopened.
        foreach history {0 1} {
            lappend lines "  if input_high$history > 1" "    let high$history = high$history + width/2" "    let seen_high$history = 0" \
                "  else" "    let high$history = injected_high$history" "  end" \
                "  if input_low$history < -1" "    let low$history = low$history - width/2" "    let seen_low$history = 0" \
                "  else" "    let low$history = injected_low$history" "  end"
        }
        lappend lines "  destroy all" "  let passes = passes + 1" \
            "  let open = 0" \
            "  if high0 - low0 > resolution*1.001" "    let open = 1" "  end" \
            "  if high1 - low1 > resolution*1.001" "    let open = 1" "  end" \
            "  if passes > [expr {$::char_trip_passes - 1}]" "    let open = 0" "  end" \
            "end" \
            "if input_high0 - input_low0 > 1" "  echo \"error: no decision on one side of the trip point of code $code after a 0\"" "  quit 1" "end" \
            "if input_high1 - input_low1 > 1" "  echo \"error: no decision on one side of the trip point of code $code after a 1\"" "  quit 1" "end" \
            "let trip0 = (input_low0 + input_high0)/2" "let trip1 = (input_low1 + input_high1)/2" \
            "let trip = (trip0 + trip1)/2" "let hysteresis = trip0 - trip1" \
            "if abs(hysteresis) > $::char_trip_hysteresis" \
            "  echo \"error: code $code trips [expr {1e3 * $::char_trip_hysteresis}] mV or more apart after a 0 and after a 1\"" "  quit 1" "end" \
            "let span = (abs(input_high0 - input_low0) + abs(input_high1 - input_low1))/2" \
            "let injected_$code = (injected_low0 + injected_high0 + injected_low1 + injected_high1)/4" \
            "let reference_$code = $reference"
        lappend lines "echo \"trip $code \$&ref \$&trip \$&span\"" "echo \"trip_injected $code \$&injected_$code\"" \
            "echo \"trip_history $code after0 \$&trip0 after1 \$&trip1 hysteresis \$&hysteresis droop \$&droop\"" \
            "echo \"trip_place $code $subject $guide passes \$&passes decisions \$&decisions misread \$&misread\""
    }
    lappend lines "echo \"trip_neighbours [join [lmap slot $::char_slicers {string cat $slot=[dict get $run $slot]}] { }]\"" \
        "echo \"trip_output_cm \$cm resistance \$resistance\"" "quit 0" ".endc" ".end"
    set deck [file join $rundir $name.sp]
    write_file $deck [join $lines "\n"]
    return $deck
}
