# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vcm_divider.tcl
# Writes build/gds/vcm_divider.gds and build/lef/vcm_divider.lef.

# FLOOR PLAN
# One row of vertical res_high_po segments, 0.35 um wide, with a dummy at each end. The four
# divider resistors are ten 21.4 um segments each, in the order upper1 upper2 middle lower lower
# middle upper2 upper1 five times, and the two bias resistors follow, interleaved about their own
# centre. Each resistor's segments are joined in series
# on metal2 tracks north and south of the row. The sleep buffer, the header and the replica sit
# north of the row. The decoupling MIMs lie over all of it on one metal3 plate at vss.

set pitch 0.83           ;# 0.35 um segment and the kit's 0.48 um resistor spacing
set segment_w 0.35
set head 2.16            ;# xpc beyond the body
set track_pitch 0.7
set track_w 0.4
set divider_l 21.4
set bias_top_l 21.335    ;# six segments: 128.01 um
set bias_bottom_l 19.625 ;# sixteen segments: 314 um
set left_edge -1.5

# Magic reports a res_high_po 0.16 um longer than its drawn body.
set length_delta 0.16

# SEGMENT ORDER
set order [list dummy]
for {set k 0} {$k < 5} {incr k} {
    lappend order upper1 upper2 middle lower lower middle upper2 upper1
}
for {set k 0} {$k < 22} {incr k} {
    lappend order [expr {[lsearch -exact {1 6 9 12 15 20} $k] >= 0 ? "bias_top" : "bias_bottom"}]
}
lappend order dummy

# Each resistor: its two terminal nets, west end first
set resistors {
    upper1 {vref upper_mid}
    upper2 {upper_mid vcm}
    middle {vcm vlsb}
    lower {vlsb vss}
    bias_top {replica vbias}
    bias_bottom {vbias vss}
}

# DRAWING
# Shapes are placed relative to origin_x, origin_y, which the transistor section moves.
set origin_x 0
set origin_y 0
source layout/draw.tcl
proc place {x1 y1 x2 y2} {
    global origin_x origin_y
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    set x1 [on_grid [expr {$x1 + $origin_x}]]
    set x2 [on_grid [expr {$x2 + $origin_x}]]
    set y1 [on_grid [expr {$y1 + $origin_y}]]
    set y2 [on_grid [expr {$y2 + $origin_y}]]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc li_m1 {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc m1_m2 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
}
proc m2_m4 {x y} {
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.225}] [expr {$y - 0.2}] [expr {$x + 0.225}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square via3 $x $y 0.32
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# One segment with its body from y = head to head + l - length_delta, and a metal1 pad on each
# end's contact. Returns the y of the two pads.
proc segment {x l} {
    global segment_w head length_delta
    set body [expr {$l - $length_delta}]
    set top [expr {2 * $head + $body}]
    rect xpc $x 0 [expr {$x + $segment_w}] $head
    rect xhrpoly $x $head [expr {$x + $segment_w}] [expr {$head + $body}]
    rect xpc $x [expr {$head + $body}] [expr {$x + $segment_w}] $top
    set c [expr {$x + $segment_w / 2}]
    foreach {low high} [list 0 $head [expr {$head + $body}] $top] {
        rect li $x $low [expr {$x + $segment_w}] $high
    }
    foreach y [list 0.3 0.75 [expr {$top - 0.75}] [expr {$top - 0.3}]] { square mcon $c $y 0.17 }
    rect m1 [expr {$c - 0.145}] 0.15 [expr {$c + 0.145}] 0.9
    rect m1 [expr {$c - 0.145}] [expr {$top - 0.9}] [expr {$c + 0.145}] [expr {$top - 0.15}]
    return [list 0.5 [expr {$top - 0.5}]]
}

# A transistor of nf fingers with its diffusion's south-west corner at x, y. Returns the centres of
# its contact columns, west to east, and leaves the gate poly 0.13 um beyond the diffusion.
set end_region 0.29
set mid_region 0.40
proc device {kind x y w l nf} {
    global end_region mid_region
    if {$kind eq "n"} { set diff ndiff; set gate nfet; set cont ndc } else { set diff pdiff; set gate pfet; set cont pdc }
    set width [expr {2 * $end_region + $nf * $l + ($nf - 1) * $mid_region}]
    rect $diff $x $y [expr {$x + $width}] [expr {$y + $w}]
    set centres [list [expr {$x + 0.145}]]
    set edge [expr {$x + $end_region}]
    for {set k 0} {$k < $nf} {incr k} {
        rect $gate $edge $y [expr {$edge + $l}] [expr {$y + $w}]
        rect poly $edge [expr {$y - 0.13}] [expr {$edge + $l}] $y
        rect poly $edge [expr {$y + $w}] [expr {$edge + $l}] [expr {$y + $w + 0.13}]
        set edge [expr {$edge + $l}]
        if {$k < $nf - 1} {
            lappend centres [expr {$edge + $mid_region / 2}]
            set edge [expr {$edge + $mid_region}]
        }
    }
    lappend centres [expr {$edge + 0.145}]
    foreach c $centres {
        rect $cont [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + $w - 0.06}]
        rect li [expr {$c - 0.085}] [expr {$y - 0.02}] [expr {$c + 0.085}] [expr {$y + $w + 0.02}]
    }
    return $centres
}
proc gate_range {x l k} {
    global end_region mid_region
    set low [expr {$x + $end_region + $k * ($l + $mid_region)}]
    return [list $low [expr {$low + $l}]]
}
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    square pc $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    set count [expr {int(($x2 - $x1 - 0.24) / 0.5)}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x1 + 0.205 + $k * (($x2 - $x1 - 0.41) / max($count, 1))}]
        square mcon $x $y 0.17
    }
}

# Metal2 tracks: every net gets one, shared with nets whose spans do not overlap. spans is a dict
# of net to {low high}. Returns a dict of net to track index.
proc assign_tracks {spans} {
    set ends {}
    set result [dict create]
    foreach net [lsort -command [list compare_low $spans] [dict keys $spans]] {
        lassign [dict get $spans $net] low high
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.9 < $low} { set chosen $t; break }
        }
        if {$chosen < 0} { set chosen [llength $ends]; lappend ends $high } else { lset ends $chosen $high }
        dict set result $net $chosen
    }
    return $result
}
proc compare_low {spans a b} {
    set d [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}]
}

# TOP CELL
set ports {vref vdd vss vcm vlsb vbias sleep}

drc off
units internal
snap internal
load vcm_divider -silent

# SEGMENTS
set south [dict create]
set north [dict create]
set positions [dict create]
set north_pad [dict create]
for {set k 0} {$k < [llength $order]} {incr k} {
    set name [lindex $order $k]
    set x [expr {$k * $pitch}]
    set c [expr {$x + $segment_w / 2}]
    switch $name {
        bias_top { set l $bias_top_l }
        bias_bottom { set l $bias_bottom_l }
        default { set l $divider_l }
    }
    lassign [segment $x $l] south_y north_y
    dict set north_pad $c $north_y
    if {$name eq "dummy"} {
        # Shorted end to end and tied to vss
        rect m1 [expr {$c - 0.145}] 0.15 [expr {$c + 0.145}] [expr {$north_y + 0.4}]
        dict lappend south vss $c
    } else {
        dict lappend positions $name $c
    }
}
set array_east [expr {([llength $order] - 1) * $pitch + $segment_w}]

# SERIES JOINTS
# Both terminals of every resistor are on the south end, since each has an even segment count.
dict for {name terminals} $resistors {
    set centres [dict get $positions $name]
    dict lappend south [lindex $terminals 0] [lindex $centres 0]
    dict lappend south [lindex $terminals 1] [lindex $centres end]
    for {set k 0} {$k < [llength $centres] - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "north" : "south"}]
        dict lappend $end ${name}_$k [lindex $centres $k] [lindex $centres [expr {$k + 1}]]
    }
}

# TRACKS
set vss_riser [expr {$array_east + 1.0}]
set replica_riser [expr {$array_east + 1.9}]
set exits [dict create vref west vcm west vlsb west vbias west vss $vss_riser replica $replica_riser]
set top_pad 0
dict for {c y} $north_pad { if {$y > $top_pad} { set top_pad $y } }
foreach end {south north} {
    set spans [dict create]
    dict for {net centres} [set $end] {
        set low [tcl::mathfunc::min {*}$centres]
        set high [tcl::mathfunc::max {*}$centres]
        if {$end eq "south" && [dict exists $exits $net]} {
            set exit [dict get $exits $net]
            if {$exit eq "west"} { set low $left_edge } else { set high $exit }
        }
        dict set spans $net [list $low $high]
    }
    set tracks [dict create]
    dict for {net t} [assign_tracks $spans] {
        if {$end eq "south"} {
            set y [expr {-0.8 - $t * $track_pitch}]
        } else {
            set y [expr {$top_pad + 0.8 + $t * $track_pitch}]
        }
        dict set tracks $net $y
        lassign [dict get $spans $net] low high
        rect m2 [expr {$low - 0.16}] [expr {$y - $track_w / 2}] [expr {$high + 0.16}] [expr {$y + $track_w / 2}]
        foreach c [dict get [set $end] $net] {
            set pad [expr {$end eq "south" ? 0.5 : [dict get $north_pad $c]}]
            rect m1 [expr {$c - 0.145}] $pad [expr {$c + 0.145}] $y
            m1_m2 $c $y
        }
    }
    set ${end}_tracks $tracks
    set ${end}_count [llength [lsort -unique [dict values $tracks]]]
}
set south_edge [expr {-0.8 - ($south_count - 1) * $track_pitch - 0.5}]
set north_tracks_top [expr {$top_pad + 0.8 + ($north_count - 1) * $track_pitch + 0.5}]

foreach net {vref vcm vlsb vbias} {
    set y [dict get $south_tracks $net]
    pin $net m2 [expr {$left_edge - 0.16}] [expr {$y - $track_w / 2}] [expr {$left_edge + 0.5}] [expr {$y + $track_w / 2}]
}
set y [dict get $south_tracks upper_mid]
tag upper_mid m2 2.0 [expr {$y - $track_w / 2}] 2.5 [expr {$y + $track_w / 2}]

# SLEEP BUFFER, HEADER AND REPLICA
# Local coordinates from the south-west corner of the section: vss rail at the bottom, NMOS row,
# PMOS row in one n-well, vdd rail at the top.
set origin_x [expr {$array_east - 10.2}]
set origin_y [expr {$north_tracks_top + 1.0}]
set west [expr {$left_edge - $origin_x}]
set nmos_y 0.9
set pmos_y 3.2
set vdd_y 12.2

lassign [device n 0 $nmos_y 0.42 0.15 1] s1n d1n
lassign [device p 0 $pmos_y 0.84 0.5 1] s1p d1p
rect poly 0.29 [expr {$nmos_y + 0.42}] 0.44 $pmos_y
rect poly -0.5 2.035 0.44 2.365
poly_contact -0.3 2.2
li_m1 -0.3 2.2
m1_m2 -0.3 2.2
rect m2 $west 2.055 -0.3 2.345
pin sleep m2 $west 2.055 [expr {$west + 0.5}] 2.345
rect li [expr {$d1n - 0.085}] [expr {$nmos_y + 0.42}] [expr {$d1n + 0.085}] 2.78
rect li [expr {$d1n - 0.085}] 2.61 [expr {$d1p + 0.085}] 2.78
rect li [expr {$d1p - 0.085}] 2.61 [expr {$d1p + 0.085}] $pmos_y
rect li $d1p 2.035 1.65 2.365
rect li [expr {$d1p - 0.085}] 2.035 [expr {$d1p + 0.085}] 2.78
tag sleep_b li 1.1 2.035 1.3 2.365

set buffer_x 1.6
lassign [device n $buffer_x $nmos_y 0.42 0.15 1] s2n d2n
lassign [device p $buffer_x $pmos_y 0.84 0.15 1] s2p d2p
rect poly 1.89 [expr {$nmos_y + 0.42}] 2.04 $pmos_y
rect poly 1.485 2.035 2.04 2.365
poly_contact 1.65 2.2
rect li [expr {$d2n - 0.085}] [expr {$nmos_y + 0.42}] [expr {$d2n + 0.085}] $pmos_y
rect li $d2n 2.58 2.65 2.75
tag sleep_buf li [expr {$d2n - 0.085}] 1.6 [expr {$d2n + 0.085}] 1.8

set header_x 2.8
set header [device p $header_x $pmos_y 3.5 0.5 4]
for {set k 0} {$k < 4} {incr k} {
    lassign [gate_range $header_x 0.5 $k] low high
    rect poly $low 2.5 $high $pmos_y
}
rect poly 2.45 2.5 [lindex [gate_range $header_x 0.5 3] 1] 2.83
poly_contact 2.65 2.665

# One 8 um finger, so the replica keeps the width bin of the schematic's device, one finger of the
# pair. Four 2 um fingers raised vbias by 25 mV at tt.
set replica_x 7.2
set replica [device p $replica_x $pmos_y 8.0 0.18 1]
lassign [gate_range $replica_x 0.18 0] low high
set replica_pc [expr {$pmos_y + 8.4}]
rect poly $low [expr {$pmos_y + 8.0}] $high $replica_pc
set x [lindex $replica 1]
rect poly $low [expr {$replica_pc - 0.165}] $x [expr {$replica_pc + 0.165}]
poly_contact $x $replica_pc
rect li [expr {$x - 0.085}] [expr {$pmos_y + 8.0}] [expr {$x + 0.085}] $replica_pc
li_m1 $x $replica_pc
set replica_east [expr {$replica_riser - $origin_x}]
rect m1 [expr {$x - 0.145}] [expr {$replica_pc - 0.145}] [expr {$replica_east + 0.145}] [expr {$replica_pc + 0.145}]
tag replica m1 8.2 [expr {$replica_pc - 0.145}] 8.7 [expr {$replica_pc + 0.145}]

# replica_supply joins the header's drains and the replica's sources.
set supply_y 4.1
foreach x [list [lindex $header 1] [lindex $header 3] [lindex $replica 0]] {
    li_m1 $x $supply_y
}
rect m1 [expr {[lindex $header 1] - 0.145}] [expr {$supply_y - 0.145}] [expr {[lindex $replica 0] + 0.145}] [expr {$supply_y + 0.145}]
tag replica_supply m1 6.6 [expr {$supply_y - 0.145}] 7.0 [expr {$supply_y + 0.145}]

# RAILS
foreach x [list $s1n $s2n] {
    rect li [expr {$x - 0.085}] 0.1 [expr {$x + 0.085}] $nmos_y
}
foreach x [list $s1p $s2p [lindex $header 0] [lindex $header 2] [lindex $header 4]] {
    rect li [expr {$x - 0.085}] $pmos_y [expr {$x + 0.085}] [expr {$vdd_y + 0.4}]
}
set vss_east [expr {$vss_riser - $origin_x}]
rect m1 $west 0 [expr {$vss_east + 0.145}] 0.5
tap p -0.6 2.4 0.25
pin vss m1 $west 0 [expr {$west + 0.5}] 0.5
rect m1 $west $vdd_y 9.9 [expr {$vdd_y + 0.5}]
tap n -0.6 9.9 [expr {$vdd_y + 0.25}]
pin vdd m1 $west $vdd_y [expr {$west + 0.5}] [expr {$vdd_y + 0.5}]
rect nwell -0.8 2.7 10.1 [expr {$vdd_y + 0.9}]
set section_top [expr {$origin_y + $vdd_y + 0.9}]
set vss_rail_y [expr {$origin_y + 0.25}]
set replica_y [expr {$origin_y + $replica_pc}]
set origin_x 0
set origin_y 0

# RISERS
# vss and replica climb east of the row on metal1, past the south tracks on metal2.
set y [dict get $south_tracks vss]
rect m1 [expr {$vss_riser - 0.145}] $y [expr {$vss_riser + 0.145}] $vss_rail_y
m1_m2 $vss_riser $y
set y [dict get $south_tracks replica]
rect m1 [expr {$replica_riser - 0.145}] $y [expr {$replica_riser + 0.145}] $replica_y
m1_m2 $replica_riser $y

# DECOUPLING MIMS
# One metal3 plate at vss under all four: the two halves of vcm's to the west, vlsb's south-east
# and vbias's north-east. Each top plate drops on metal4 to a via stack on its own south track.
proc mim {x1 y1 size} {
    rect mimcap $x1 $y1 [expr {$x1 + $size}] [expr {$y1 + $size}]
    foreach f {0.25 0.5 0.75} {
        set x [expr {$x1 + $f * $size}]
        rect mimcc [expr {$x - 0.3}] [expr {$y1 + 0.5}] [expr {$x + 0.3}] [expr {$y1 + $size - 0.5}]
    }
}
set mim_south 1.64
set mim_north [expr {$mim_south + 45.0}]
rect m3 1.5 [expr {$mim_south - 0.14}] [expr {$vss_riser + 0.56}] [expr {$mim_north + 0.14}]
mim 2.04 [expr {$mim_south + 0.04}] 21.92
mim 2.04 [expr {$mim_south + 23.04}] 21.92
mim 25.0 $mim_south 22.0
mim 25.0 [expr {$mim_south + 23.0}] 22.0

foreach {net x1 x2 y1 y2 drop} [list \
        vcm 2.0 24.0 $mim_south $mim_north 12.0 \
        vlsb 25.0 47.0 $mim_south [expr {$mim_south + 22.0}] 28.0 \
        vbias 25.0 48.4 [expr {$mim_south + 23.0}] $mim_north 48.0] {
    rect m4 $x1 $y1 $x2 $y2
    set y [dict get $south_tracks $net]
    rect m4 [expr {$drop - 0.4}] [expr {$y - 0.3}] [expr {$drop + 0.4}] $y1
    m2_m4 $drop $y
}

# The plate takes vss from the east riser.
set y [expr {$mim_south + 10.0}]
m1_m2 $vss_riser $y
square via2 $vss_riser $y 0.28
rect m2 [expr {$vss_riser - 0.2}] [expr {$y - 0.225}] [expr {$vss_riser + 0.2}] [expr {$y + 0.225}]

file mkdir build/gds build/lef
gds write build/gds/vcm_divider.gds
lef write build/lef/vcm_divider.lef -hide
quit -noprompt
