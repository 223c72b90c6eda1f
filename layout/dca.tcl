# SIZES
# Name, kit device, total w and l in um, nf, m. MSP and MSN stand for cells 1 to 4 and MIP and
# MIN for all five, unless a row names one. MSN5 is drawn on 8 fingers, as in the schematic.
set sizes {
    MU    nfet_01v8      0.5   1     1   1
    MBA   nfet_01v8      64.44 1     12  1
    MBB   nfet_01v8      64.44 1     12  1
    MBF   nfet_01v8      12.24 1     2   1
    MREF  nfet_01v8      50    1     10  1
    MSA   nfet_01v8_lvt  0.42  0.15  1   1
    MSB   pfet_01v8_lvt  1     0.35  1   1
    MDA   pfet_01v8_lvt  38.4  1     8   1
    MDB   pfet_01v8_lvt  38.4  1     8   1
    MDF   pfet_01v8_lvt  5.5   1     1   1
    MMA   pfet_01v8_lvt  19.2  1     4   1
    MMB   pfet_01v8_lvt  19.2  1     4   1
    MNA   nfet_01v8      7     1     2   1
    MNB   nfet_01v8      7     1     2   1
    MSP   pfet_01v8_lvt  22    1     4   1
    MSP5  pfet_01v8_lvt  57.6  1     8   1
    MSN   nfet_01v8      12    1     4   1
    MSN5  nfet_01v8      72    1     8   1
    MIP   pfet_01v8_lvt  1.68  0.35  1   1
    MIN   nfet_01v8      0.84  0.15  1   1
    MPO   pfet_01v8      4     0.15  1   1
    MNO   nfet_01v8      2.8   0.15  1   1
}

set legs 64
set spine_nets {pa vss na ibias nb pf vdd pb}  ;# pa and pb kept apart
set track_pitch 0.8

# The LVT PMOS has no model under 0.35 um, and the generator would draw it at 0.35 anyway.
set min_length {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35}

foreach {name type w l nf m} $sizes {
    if {![dict exists $min_length $type]} {
        error "dca.tcl: $name is a $type, which the script does not draw"
    }
    if {$l < [dict get $min_length $type]} {
        error "dca.tcl: $name has l = $l, under the [dict get $min_length $type] um of $type"
    }
    if {$m != 1} {
        error "dca.tcl: $name has m = $m, but every device is drawn once on its fingers"
    }
    # A whole width such as 9 on 2 fingers must not divide as integers.
    set size($name) [list $type [expr {double($w)}] [expr {double($l)}] $nf $m]
}

proc size_of {name} {
    global size
    if {[info exists size($name)]} {return $size($name)}
    regsub {[0-9_]+$} $name {} base
    if {[info exists size($base)]} {return $size($base)}
    error "dca.tcl: no size for $name"
}

# DRAWING PRIMITIVES
proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Each cut gets its metal overhang along y, so that strips 0.44 um apart keep their spacing.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc tag {net layer x1 y1 x2 y2 {index ""}} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    if {$index ne ""} {
        port make $index
    }
}

# KIT DEVICES
# One generated cell for each size, reused by every instance of that size.
proc kit_cell {name} {
    global cell_of cell_size
    set key [lrange [size_of $name] 0 3]
    if {[info exists cell_of($key)]} {return $cell_of($key)}
    lassign $key type w l nf
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch w [expr {$w / $nf}] l $l nf $nf \
        guard 1 viagt 100 viagb 100
    set cell [instance list celldef scratch]
    select cell scratch
    lassign [box values] x1 y1 x2 y2  ;# internal units of 5 nm
    set cell_size($cell) [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
    delete
    select clear
    set cell_of($key) $cell
    return $cell
}

# Places NAME with its centre at (x, y) and keeps what the wiring needs.
proc place {name x y} {
    global dev cell_size
    set cell [kit_cell $name]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
    lassign [size_of $name] type w l nf
    lassign $cell_size($cell) half_width half_height
    set dev($name) [dict create type $type w $w l $l nf $nf x [grid $x] y [grid $y] \
        hw $half_width hh $half_height]
}

proc half_width {name} {
    global cell_size
    lindex $cell_size([kit_cell $name]) 0
}

proc half_height {name} {
    global cell_size
    lindex $cell_size([kit_cell $name]) 1
}

# Finger pitch and contact offsets follow the kit generator: 0.145 um from gate to diffusion
# contact, gate contacts 0.275 um (n) or 0.32 um (p) past the channel, and fingers shorter
# than 0.26 um contacted on alternate sides.
proc finger_pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {
        return [expr {ceil((0.185 + 0.29) * 100 - 1e-6) / 100.0}]
    }
    expr {$l + 0.29}
}

# Distance from the first strip to the centre of the device
proc first_strip_offset {name} {
    lassign [size_of $name] type w l nf
    expr {$nf / 2.0 * [finger_pitch $l $nf]}
}

proc strips {name} {
    global dev
    dict with dev($name) {}
    set pitch [finger_pitch $l $nf]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [grid [expr {$x + ($i - $nf / 2.0) * $pitch}]]
    }
    return $xs
}

proc gate_pads {name side} {
    global dev
    dict with dev($name) {}
    set xs [strips $name]
    set offset [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pads {}
    for {set f 0} {$f < $nf} {incr f} {
        if {$alternate && (($side eq "top") != ($f % 2 == 1))} continue
        lappend pads [expr {([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2.0}]
    }
    set y_pad [expr {$side eq "top" ? $y + $w / $nf / 2.0 + $offset : $y - $w / $nf / 2.0 - $offset}]
    list $y_pad $pads
}

# Gate contacts joined on metal 1 to a via 0.42 um left of the first strip. Gates under 0.5 um
# get a bar on both sides, because a lone contact of a short gate is under the metal 1 area rule.
# Longer gates keep only the bar on the via side, out of the way of the drain drops. Returns the via.
proc gate_via {name side} {
    global dev
    dict with dev($name) {}
    set gate_x [expr {[lindex [strips $name] 0] - 0.42}]
    foreach s {top bottom} {
        if {$s ne $side && $l >= 0.5} continue
        lassign [gate_pads $name $s] y_pad pads
        rect m1 [expr {$gate_x - 0.13}] [expr {$y_pad - 0.115}] [lindex $pads end] [expr {$y_pad + 0.115}]
        set y_$s $y_pad
    }
    if {$nf > 1 && $l < 0.26} {
        vwire m1 $gate_x $y_bottom $y_top
    }
    set y_via [set y_$side]
    via1 $gate_x $y_via
    list $gate_x $y_via
}

# WIRING
# A terminal (g, or a and b for the even and odd strips) drops on metal 2 to its net's
# metal 3 track at height track_y. A track at the height of the device itself runs on metal 4
# over the row, reached by a via stack on each strip. The tracks are painted at the end, once
# every drop is known.
proc attach {name terminal net track_y} {
    global dev track over_track
    dict with dev($name) {}
    if {$terminal eq "g"} {
        lassign [gate_via $name [expr {$track_y > $y ? "top" : "bottom"}]] x_via y_via
        vwire m2 $x_via $y_via $track_y
        via2 $x_via $track_y
        lappend track([list $track_y $net]) $x_via
        return
    }
    set parity [expr {$terminal eq "a" ? 0 : 1}]
    set i 0
    foreach x_strip [strips $name] {
        if {$i % 2 == $parity} {
            via1 $x_strip $y
            vwire m2 $x_strip $y $track_y
            via2 $x_strip $track_y
            if {$track_y == $y} {
                via3 $x_strip $y
                lappend over_track([list $y $net]) $x_strip
            } else {
                lappend track([list $track_y $net]) $x_strip
            }
        }
        incr i
    }
}

proc wire {name args} {
    foreach {terminal net track_y} $args {
        attach $name $terminal $net $track_y
    }
}

# The guard rings of a row share one metal 1 line on their outer side, where the generator
# puts the ring's metal 0.265 um inside the cell edge.
proc ring_line {names side net} {
    global dev ring
    set x2 -1e9
    foreach name $names {
        dict with dev($name) {}
        set x2 [expr {max($x2, $x + $hw)}]
        set y_ring [expr {$side eq "top" ? $y + $hh - 0.265 : $y - $hh + 0.265}]
    }
    lappend ring($net) [list $y_ring $x2]
}

proc well {names} {
    global dev
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach name $names {
        dict with dev($name) {}
        set x1 [expr {min($x1, $x - $hw)}]
        set x2 [expr {max($x2, $x + $hw)}]
        set y1 [expr {min($y1, $y - $hh)}]
        set y2 [expr {max($y2, $y + $hh)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# A "-" in the list leaves a track free.
proc channel {bottom nets} {
    global track_pitch
    set y [expr {$bottom + 0.6}]
    set tracks {}
    foreach net $nets {
        if {$net ne "-"} {
            dict set tracks $net $y
        }
        set y [expr {$y + $track_pitch}]
    }
    list $tracks [expr {$y - $track_pitch + 0.6}]
}

# START
load dca -force
drc off
box values 0 0 0 0

# SPINES
set spine_x0 0.5
set spine_pitch 1.0
set i 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x0 + $i * $spine_pitch}]
    incr i
}
set x0 [expr {$spine_x0 + [llength $spine_nets] * $spine_pitch + 1.5}]

set y 0.0

# CHAIN ROWS
# Each slot holds a p device over an n device, and only the inverters drop into the
# channel between them. The wide starving pair of the fixed cell goes last, out of the
# way of n4 and n5.
set slots {
    MDA -  MMA MNA  MDB -  MMB MNB  MDF MREF
    MSP1 MSN1  MIP1 MIN1  MSP2 MSN2  MIP2 MIN2  MSP3 MSN3  MIP3 MIN3
    MSP4 MSN4  MIP4 MIN4  MIP5 MIN5  MPO MNO  MSP5 MSN5
}
lassign [channel $y {sn ibias nb na vss}] z_tracks y
set n_bottom $y
set n_height 0
set p_height 0
foreach {p_name n_name} $slots {
    if {$p_name ne "-"} {
        set p_height [expr {max($p_height, 2 * [half_height $p_name])}]
    }
    if {$n_name ne "-"} {
        set n_height [expr {max($n_height, 2 * [half_height $n_name])}]
    }
}
lassign [channel [expr {$n_bottom + $n_height}] {n}] x_tracks p_bottom
set p_top [expr {$p_bottom + $p_height}]

# The two devices of a slot share the x of their first strip, and so of their gate drop.
set x $x0
set n_row {}
set p_row {}
foreach {p_name n_name} $slots {
    set names [lsearch -all -inline -not -exact [list $p_name $n_name] -]
    set left 0
    set right 0
    foreach name $names {
        set left [expr {max($left, [half_width $name] - [first_strip_offset $name])}]
        set right [expr {max($right, [half_width $name] + [first_strip_offset $name])}]
    }
    set x_strip [expr {$x + $left}]
    if {$p_name ne "-"} {
        place $p_name [expr {$x_strip + [first_strip_offset $p_name]}] [expr {$p_top - [half_height $p_name]}]
        lappend p_row $p_name
    }
    if {$n_name ne "-"} {
        place $n_name [expr {$x_strip + [first_strip_offset $n_name]}] [expr {$n_bottom + [half_height $n_name]}]
        lappend n_row $n_name
    }
    set x [expr {$x_strip + $right + 0.4}]
}
set chain_right $x
ring_line $n_row bottom vss
ring_line $p_row top vdd
well $p_row

lassign [channel $p_top {sp pb - vdd - pa - na nb pf}] mid_tracks y

proc z {net} {global z_tracks; dict get $z_tracks $net}
proc x_track {net} {global x_tracks; dict get $x_tracks $net}
proc mid {net} {global mid_tracks; dict get $mid_tracks $net}

# MIRRORS AND CHAIN WIRING
foreach side {a b} {
    wire MD[string toupper $side] g p$side [mid p$side] a p$side [mid p$side] b vdd [mid vdd]
    wire MM[string toupper $side] g p$side [mid p$side] a n$side [mid n$side] b vdd [mid vdd]
    wire MN[string toupper $side] a n$side [z n$side] g n$side [z n$side] b vss [z vss]
}
wire MDF g pf [mid pf] a pf [mid pf] b vdd [mid vdd]
wire MREF a ibias [z ibias] g ibias [z ibias] b vss [z vss]

set p_gate {1 pb 2 pa 3 pb 4 pa 5 pf}
set n_gate {1 na 2 nb 3 na 4 nb 5 ibias}
# The stage nodes share one track. Each node runs from its drains at the second strip to the
# next gate, which keeps the gate and drain drops 0.86 um apart and no two nodes side by side.
set x_n [x_track n]
for {set k 1} {$k <= 5} {incr k} {
    set input [expr {$k == 1 ? "in" : "n[expr {$k - 1}]"}]
    wire MSP$k g [dict get $p_gate $k] [mid [dict get $p_gate $k]] a vdd [mid vdd] b sp$k [mid sp]
    wire MIP$k a sp$k [mid sp] b n$k $x_n g $input $x_n
    wire MIN$k a sn$k [z sn] b n$k $x_n g $input $x_n
    wire MSN$k a sn$k [z sn] b vss [z vss] g [dict get $n_gate $k] [z [dict get $n_gate $k]]
}
wire MPO a vdd [mid vdd] b out $x_n g n5 $x_n
wire MNO a vss [z vss] b out $x_n g n5 $x_n

# BASES
# Each base is one row of wide fingers between two tied-off dummies of its own finger. The
# drain net runs on metal 4 along the centre of the row, and the gate and sources drop to a
# channel below it.
foreach name {MBA MBB MBF} {
    lassign [size_of $name] type w l nf
    if {$nf < 2 || $nf % 2} {
        error "dca.tcl: $name needs an even finger count, so that both ends of its row are sources"
    }
}

proc base_row {name y_bottom} {
    global size x0
    lassign [size_of $name] type w l nf
    set dummy [list $type [expr {$w / $nf}] $l 1 1]
    set size(${name}_left) $dummy
    set size(${name}_right) $dummy
    set y [expr {$y_bottom + max([half_height $name], [half_height ${name}_left])}]
    set x [expr {$x0 + [half_width ${name}_left]}]
    place ${name}_left $x $y
    set x [expr {$x + [half_width ${name}_left] + [half_width $name]}]
    place $name $x $y
    place ${name}_right [expr {$x + [half_width $name] + [half_width ${name}_right]}] $y
    list ${name}_left $name ${name}_right
}

set bases_right 0
foreach {base net} {MBF pf MBB pb MBA pa} {
    lassign [channel $y {vss ibias}] below y
    lassign [base_row $base $y] left base right
    set y_vss [dict get $below vss]
    foreach dummy [list $left $right] {
        wire $dummy a vss $y_vss b vss $y_vss g vss $y_vss
    }
    wire $base a vss $y_vss b $net [dict get $dev($base) y] g ibias [dict get $below ibias]
    ring_line [list $left $base $right] bottom vss
    set y [expr {[dict get $dev($base) y] + [dict get $dev($base) hh]}]
    set bases_right [expr {max($bases_right, [dict get $dev($right) x] + [dict get $dev($right) hw])}]
}

# LEGS AND SWITCHES
# Leg k sits at the centre for k = 0 and alternates outward, so every code keeps its
# switched units centred.
for {set k 0} {$k < $legs} {incr k} {
    if {$k % 2 == 0} {
        set column($k) [expr {$legs / 2 - $k / 2}]
    } else {
        set column($k) [expr {$legs / 2 + 1 + $k / 2}]
    }
}
set unit_half_width [half_width MU]
set unit_half_height [half_height MU]
set column_pitch [grid [expr {2 * max($unit_half_width, [half_width MSA], [half_width MSB])}]]
lassign [channel $y {vss ibias}] leg_tracks row_bottom
set leg_row {}
set y_leg [expr {$row_bottom + $unit_half_height}]
foreach j [list 0 [expr {$legs + 1}]] {
    set size(MUD_leg_$j) [size_of MU]
    place MUD_leg_$j [expr {$x0 + $unit_half_width + $j * $column_pitch}] $y_leg
    lappend leg_row MUD_leg_$j
}
for {set k 0} {$k < $legs} {incr k} {
    place MU$k [expr {$x0 + $unit_half_width + $column($k) * $column_pitch}] $y_leg
    lappend leg_row MU$k
}
ring_line $leg_row bottom vss
foreach j [list 0 [expr {$legs + 1}]] {
    set y_vss [dict get $leg_tracks vss]
    wire MUD_leg_$j a vss $y_vss b vss $y_vss g vss $y_vss
}
for {set k 0} {$k < $legs} {incr k} {
    wire MU$k b vss [dict get $leg_tracks vss] g ibias [dict get $leg_tracks ibias]
}

lassign [channel [expr {$row_bottom + 2 * $unit_half_height}] {vss}] sa_tracks sa_bottom
set sa_top [expr {$sa_bottom + 2 * [half_height MSA]}]
set sb_bottom [expr {$sa_top + 1.6}]
set sb_top [expr {$sb_bottom + 2 * [half_height MSB]}]
lassign [channel $sb_top {pb}] sb_tracks top_edge
set top_edge [expr {$top_edge + 1.0}]

# Switches keep their first strip over the unit's first strip, where the leg's drain line runs.
# pa and pb run straight over the centres of their switches, because a metal 2 drop run beside
# the drain line put 0.5 fF of d<k> on the side node.
set drain_offset [expr {-[first_strip_offset MU]}]
foreach name {MSA MSB} {
    if {[lindex [size_of $name] 3] != 1} {
        error "dca.tcl: $name must have one finger"
    }
}
set columns [list D_left 0 D_right [expr {$legs + 1}]]
for {set k 0} {$k < $legs} {incr k} {
    lappend columns $k $column($k)
}
set sa_row {}
set sb_row {}
foreach {suffix j} $columns {
    set x_drain($suffix) [expr {$x0 + $unit_half_width + $j * $column_pitch + $drain_offset}]
    foreach name {MSA MSB} {
        set size($name$suffix) [size_of $name]
        set x_switch [expr {$x_drain($suffix) + [first_strip_offset $name]}]
        if {$name eq "MSA"} {
            place MSA$suffix $x_switch [expr {$sa_bottom + [half_height MSA]}]
            lappend sa_row MSA$suffix
        } else {
            place MSB$suffix $x_switch [expr {$sb_top - [half_height MSB]}]
            lappend sb_row MSB$suffix
        }
    }
}

foreach suffix {D_left D_right} {
    set y_vss [dict get $sa_tracks vss]
    set y_pb [dict get $sb_tracks pb]
    wire MSA$suffix a vss $y_vss b vss $y_vss g vss $y_vss
    wire MSB$suffix a pb $y_pb b pb $y_pb g pb $y_pb
}

for {set k 0} {$k < $legs} {incr k} {
    wire MSA$k b pa [dict get $dev(MSA$k) y]
    wire MSB$k b pb [dict get $dev(MSB$k) y]

    # drain line of the leg through both switches
    set x $x_drain($k)
    set y_unit [dict get $dev(MU$k) y]
    set y_top [dict get $dev(MSB$k) y]
    via1 $x $y_unit
    via1 $x [dict get $dev(MSA$k) y]
    via1 $x $y_top
    vwire m2 $x $y_unit $y_top
    tag d$k m2 [expr {$x - 0.13}] [expr {$sa_top + 0.2}] [expr {$x + 0.13}] [expr {$sa_top + 0.6}]

    # control line from both gates to the top edge
    lassign [gate_via MSA$k top] x_gate y_gate
    gate_via MSB$k bottom
    vwire m2 $x_gate $y_gate [expr {$top_edge - 0.13}]
    tag ctl$k m2 [expr {$x_gate - 0.13}] [expr {$top_edge - 0.6}] [expr {$x_gate + 0.13}] $top_edge [expr {3 + $k}]
}
ring_line $sa_row bottom vss
# Well, ring and dummies of the MSB row sit on pb, because bodies at vdd starved side B at ss_cold.
ring_line $sb_row top pb
well $sb_row
set array_right [expr {$x0 + ($legs + 2) * $column_pitch}]

# SPINES, TRACKS AND RING LINES
set port_index {in 1 out 2 ibias 67 vdd 68 vss 69}
foreach key [array names track] {
    lassign $key y_track net
    set xs $track($key)
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via2 $spine($net) $y_track
        lappend spine_y($net) $y_track
    }
    set xs [lsort -real $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$x2 - $x1 < 0.3} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.15}]
        set x2 [expr {$x1 + 0.3}]
    }
    hwire m3 $y_track $x1 $x2 0.4
    if {![info exists spine($net)]} {
        set x [lindex $xs [expr {$net eq "out" ? "end" : 0}]]
        tag $net m3 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] [expr {$y_track + 0.2}] \
            [expr {[dict exists $port_index $net] ? [dict get $port_index $net] : ""}]
    }
}
foreach key [array names over_track] {
    lassign $key y_track net
    set xs [lsort -real [concat $over_track($key) $spine($net)]]
    via2 $spine($net) $y_track
    via3 $spine($net) $y_track
    lappend spine_y($net) $y_track
    hwire m4 $y_track [lindex $xs 0] [lindex $xs end] 0.4
}
foreach net [array names ring] {
    foreach line $ring($net) {
        lassign $line y_ring x2
        hwire m1 $y_ring $spine($net) $x2 0.23
        via1 $spine($net) $y_ring
        lappend spine_y($net) $y_ring
    }
}

# Each spine ends at its last track, to keep pa and pb off the full height.
foreach net $spine_nets {
    set x $spine($net)
    set ys [lsort -real $spine_y($net)]
    set y_top [lindex $ys end]
    vwire m2 $x [lindex $ys 0] $y_top 0.5
    tag $net m2 [expr {$x - 0.25}] [expr {$y_top - 0.25}] [expr {$x + 0.25}] [expr {$y_top + 0.25}] \
        [expr {[dict exists $port_index $net] ? [dict get $port_index $net] : ""}]
}

# OUTPUT
select top cell
box values 0 0 0 0
gds write dca.gds
puts "dca: [format %.1f [expr {max($array_right, $bases_right) + 0.5}]] x [format %.1f $top_edge] um"
quit -noprompt
