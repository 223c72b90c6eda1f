# Procedures shared by the bench scripts. The sourcing script sets ::bench to its own name.

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc require_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "missing or empty file $path"
    }
    return $path
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    if {[catch {open $path w} channel]} {
        fail "cannot write $path"
    }
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck in batch mode from its own folder and returns its CPU seconds (user and
# system, from bash's times). ngbehavior stays at its default: under hs the kit's scale option
# also reaches model parameters, and the lane's CTLE levels came out 6 % high.
proc run_ngspice {deck log} {
    set folder [file dirname $deck]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set script {cd "$(dirname "$1")" && ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec bash -c $script bash $deck $log} message]
    set text [read_file $log]
    if {$failed} {
        set first [lsearch -inline -glob [split $text "\n"] {*rror*}]
        fail "ngspice failed on $deck (see $log): $first"
    }
    foreach pattern {{Error} {error:} {Timestep too small} {singular matrix} {simulation(s) aborted}} {
        if {[string first $pattern $text] >= 0} {
            fail "ngspice reported '$pattern' on $deck (see $log)"
        }
    }
    return [children_cpu $message $deck]
}

# CPU seconds of a shell's children, from the last line that bash's times printed.
proc children_cpu {message what} {
    set children [lindex [split [string trim $message] "\n"] end]
    if {![regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$} $children -> user_minutes user_seconds system_minutes system_seconds]} {
        fail "no CPU time for $what"
    }
    return [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
}

# Runs python3 -m MODULE ARGS with the measurement package on the path.
proc python {args} {
    set command [list env PYTHONPATH=$::root/benches python3 -m {*}$args]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        fail "python3 -m [lindex $args 0] failed: $output"
    }
    return $output
}

# Pulls `name = number` lines out of a report.
proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc dca_bits {code} {
    set bits [python meas.dca_code bits $code]
    if {[llength $bits] != 64} {
        fail "meas.dca_code gave [llength $bits] bits, not 64"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} { fail "meas.dca_code gave a bit '$bit'" }
    }
    return $bits
}

# Review decks: fills @CORNER@ and @CELLS@ of a template for each corner, runs it under
# build/review/NAME (or REVIEW_DIR/NAME) and returns a dict of corner to log text.
proc run_corner_decks {name template cells corners} {
    set rundir [file join $::root build review $name]
    if {[info exists ::env(REVIEW_DIR)] && $::env(REVIEW_DIR) ne ""} {
        set rundir [file join [file normalize $::env(REVIEW_DIR)] $name]
    }
    file mkdir $rundir
    set deck [read_file [require_file $template]]
    set logs [dict create]
    foreach corner $corners {
        set header [file join $::root build corners $corner.spice]
        require_file $header
        foreach cell $cells {
            require_file [file join $::root build cells $cell.spice]
        }
        set path [file join $rundir ${name}_$corner.sp]
        write_file $path [string map [list @CORNER@ $header @CELLS@ [file join $::root build cells]] $deck]
        set log [file join $rundir ${name}_$corner.log]
        run_ngspice $path $log
        dict set logs $corner [read_file $log]
    }
    return $logs
}

# The value printed as `name = number` in a log; a missing or non-numeric one fails.
proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no value for $name"
    }
    return $value
}

# Deck lines of the clock trees' loads: four slicers on inp, inn and ref and four demux4 on each
# phase, as in the lane with its phi180 dummy.
proc tree_loads {} {
    set lines {}
    foreach phase {ph0 ph180} load {ld_even ld_odd} {
        for {set slice 0} {$slice < 4} {incr slice} {
            set name ${phase}_$slice
            lappend lines "xs_$name inp inn ref ref $phase s_$name sb_$name vdd vss slicer" \
                "cw_s_$name s_$name vss 4f" \
                "xd_$name s_$name $phase $load q0_$name q1_$name q2_$name q3_$name vdd vss demux4"
            for {set bit 0} {$bit < 4} {incr bit} { lappend lines "cq${bit}_$name q${bit}_$name vss 5f" }
        }
    }
    return $lines
}
