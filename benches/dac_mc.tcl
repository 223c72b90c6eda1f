#!/usr/bin/env tclsh
# Usage: tclsh benches/dac_mc.tcl ?--samples N? ?--first-seed S? ?--cells DIR? ?--rundir DIR?

set bench dac_mc
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib.tcl]

# SETTINGS
set samples 40
set first_seed 1
set cells [file join $root build cells]
set rundir [file join $root build review dac_mc]
foreach {option value} $argv {
    switch -- $option {
        --samples { set samples $value }
        --first-seed { set first_seed $value }
        --cells { set cells [file normalize $value] }
        --rundir { set rundir [file normalize $value] }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $samples] || $samples < 2} {
    fail "--samples must be an integer of at least 2"
}
if {![string is integer -strict $first_seed] || $first_seed < 1} {
    fail "--first-seed must be a positive integer"
}

# Threshold-pair gain of the slicer, input-referred threshold over refp - refn, from
# benches/slicer_char.tcl at tt (380.4 mV of threshold for 365.2 mV from code 64 to 192).
set pair_gain 1.042

# Codes 32 to 224 cover the error slicer's search of the +-240 mV levels.
set codes {}
for {set code 32} {$code <= 224} {incr code 16} { lappend codes $code }

# MISMATCH HEADER
# The corner header's `.option seed` reseeds at every reset and would repeat one sample, so
# it is dropped and the deck seeds each sample with setseed.
set plain [read_file [require_file [file join $root build corners tt.spice]]]
if {[string first ".param MC_MM_SWITCH=0" $plain] < 0 || ![regexp -line {^\.option seed=\S+$} $plain]} {
    fail "build/corners/tt.spice has no mismatch switch or seed option to replace"
}
regsub -line {^\.option seed=\S+$} $plain {} header_text
set header_text [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $header_text]

# DECK
# Every reset parses the deck again, so the run keeps its own copies of the cell netlists and
# takes only the buffer from the cell library.
file mkdir $rundir
set copies [file join $rundir cells]
file mkdir $copies
foreach cell {bias thr_dac slicer rx_term ctle} {
    file copy -force [require_file [file join $cells $cell.spice]] $copies
}
set library [require_file [file join [require_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
if {![regexp -line -- {^\.subckt sky130_fd_sc_hd__buf_1 (?:.*\n)*?\.ends$} [read_file $library] buffer]} {
    fail "no sky130_fd_sc_hd__buf_1 in $library"
}
set kit_cells [file join $rundir buf_1.spice]
write_file $kit_cells "$buffer\n"

set header [file join $rundir corner_tt_mc.spice]
write_file $header $header_text

set seeds {}
for {set seed $first_seed} {$seed < $first_seed + $samples} {incr seed} { lappend seeds $seed }
lappend seeds $first_seed
set deck [string map [list @HEADER@ $header @CELLS@ $copies @ROOT@ $root @KIT_CELLS@ $kit_cells \
    @SEEDS@ $seeds @REPEAT_AT@ $samples @CODES@ $codes] \
    [read_file [require_file [file join $root benches dac_mc.sp]]]]
set path [file join $rundir dac_mc.sp]
write_file $path $deck

# RUN AND FIGURES
set log [file join $rundir dac_mc.log]
set cpu [run_ngspice $path $log]
set report [python meas.dac_mc --log $log --gain $pair_gain --samples $samples]
puts $report
puts [format "cpu_s = %.1f" $cpu]
