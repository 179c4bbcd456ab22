# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_array.tcl
# Writes build/gds/cdac_array.gds and build/lef/cdac_array.lef.

# ARRAY PLAN
# Local coordinates of one array, in um: x grows away from the seam between the two arrays, y grows
# from the drivers' edge (south) toward the comparator (north). Column -1 and 17 and rows -1 and 8
# are the dummy ring. Column 0 holds the LSB section with the bridge north of it, in the ring.
# Component index of every core unit, rows 0 to 7 from south, for columns 0 to 16.
set plan {
    {3 3 2 0 1 2 3 3}
    {15 16 15 16 15 16 15 16}
    {15 16 15 16 15 16 15 16}
    {15 16 15 16 15 16 15 16}
    {15 16 15 16 15 16 15 16}
    {13 14 13 14 13 14 13 14}
    {13 14 13 14 13 14 13 14}
    {11 12 11 12 11 12 11 12}
    {9 10 7 4 5 8 9 10}
    {10 9 8 6 17 7 10 9}
    {12 11 12 11 12 11 12 11}
    {14 13 14 13 14 13 14 13}
    {14 13 14 13 14 13 14 13}
    {16 15 16 15 16 15 16 15}
    {16 15 16 15 16 15 16 15}
    {16 15 16 15 16 15 16 15}
    {16 15 16 15 16 15 16 15}
}
# Column 0 is the LSB section: P2 at rows 0, 1, 6 and 7, P1 at 2 and 5, T at 3, P0 at 4.
# Columns 1 to 16 are the MSB section. Every column on the far side of the centre repeats its mirror
# column turned end for end, so every component's centroid falls on the centre of the MSB section.

# Bridge capm, x by y, as in tools/cdac_array_netlist.py
set bridge_w 3.07
set bridge_l 1.485

set unit 2.0
set plate_margin 0.14    ;# capm.3
set row_pitch 3.6
set north_extra 5.0      ;# top-plate bus clear of the highest stubs; at 1.0 the major carry was 0.14 LSB worse
set empty_gap 1.6        ;# capm.11 from the neighbour's plate
set strap_pitch 0.8
set strap_clear 2.5      ;# straps to the flanking capm; at 1.5 the major carry was 0.26 LSB worse
set via 0.45             ;# via2 at cut plus surround
set big_via 0.6          ;# via3 at cut plus surround
set seam_half 3.0
set edge_overhang 0.2    ;# see TOP-PLATE STRAPS
set bus_pitch 1.0
set bus_width 0.5

# STRAPS
# Column c drops its bottom plates into gap c+1 when c is even and into gap c when c is odd; gap g
# lies between columns g-1 and g. Column 0 uses gap 0, on the seam side.
proc gap_of {column} {
    if {$column == 0} { return 0 }
    if {$column % 2 == 0} { return [expr {$column + 1}] }
    return $column
}

# Strap order across each gap, from the seam outward. The two members of a pair sit at mirror
# places in the gap, so their straps see the flanking top plates alike.
set gap_nets [dict create \
    0 {0 1 2 3} 1 {15 16} 3 {15 16} 5 {13 15 16 14} 7 {11 13 14 12} \
    9 {9 7 5 4 17 6 8 10} 11 {12 14 13 11} 13 {14 16 15 13} 15 {16 15} 17 {16 15}]
for {set c 0} {$c <= 16} {incr c} {
    foreach index [lindex $plan $c] {
        if {[lsearch -exact [dict get $gap_nets [gap_of $c]] $index] < 0} {
            error "column $c has no strap for component $index"
        }
    }
}

# COLUMN AND ROW CENTRES
set column_x(-1) 0.0
for {set c 0} {$c <= 17} {incr c} {
    set n 0
    if {[dict exists $gap_nets $c]} { set n [llength [dict get $gap_nets $c]] }
    set width [expr {$n == 0 ? $empty_gap : 2 * $strap_clear + $n * $strap_pitch}]
    set gap_left($c) [expr {$column_x([expr {$c - 1}]) + $unit / 2}]
    set column_x($c) [expr {$gap_left($c) + $width + $unit / 2}]
}
for {set r -1} {$r <= 7} {incr r} { set row_y($r) [expr {$r * $row_pitch}] }
set row_y(8) [expr {8 * $row_pitch + $north_extra}]
set north_edge [expr {$row_y(8) + 3.2}]

proc strap_x {g index} {
    global gap_nets gap_left strap_clear strap_pitch
    set k [lsearch -exact [dict get $gap_nets $g] $index]
    return [expr {$gap_left($g) + $strap_clear + ($k + 0.5) * $strap_pitch}]
}

# DRAWING
# side is +1 for the N array (east of the seam) and -1 for the P array, its mirror image.
set side 1
source layout/draw.tcl
proc place {x1 y1 x2 y2} {
    global side seam_half
    set a [expr {$side * ($seam_half + $x1)}]
    set b [expr {$side * ($seam_half + $x2)}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [on_grid $a]um [on_grid $y1]um [on_grid $b]um [on_grid $y2]um
}

# A MIM of w by l centred at x, y: capm, its metal3 plate and a contact up to metal4.
proc mim {x y w l} {
    global plate_margin
    set m $plate_margin
    rect metal3 [expr {$x - $w/2 - $m}] [expr {$y - $l/2 - $m}] [expr {$x + $w/2 + $m}] [expr {$y + $l/2 + $m}]
    rect mimcap [expr {$x - $w/2}] [expr {$y - $l/2}] [expr {$x + $w/2}] [expr {$y + $l/2}]
    rect mimcc [expr {$x - 0.5}] [expr {$y - $l/2 + 0.2}] [expr {$x + 0.5}] [expr {$y + $l/2 - 0.2}]
}

# A dummy ties its capm down to its own plate through a via3 on the side facing out of the array.
proc dummy {x y dx dy} {
    global unit plate_margin big_via
    mim $x $y $unit $unit
    set reach [expr {$unit / 2 + $plate_margin + 1.0}]
    set across_x [expr {abs($dy)}]
    set across_y [expr {abs($dx)}]
    set vx [expr {$x + $dx * ($reach - 0.5)}]
    set vy [expr {$y + $dy * ($reach - 0.5)}]
    rect metal3 [expr {$x - 0.6 * $across_x}] [expr {$y - 0.6 * $across_y}] \
        [expr {$x + $dx * $reach + 0.6 * $across_x}] [expr {$y + $dy * $reach + 0.6 * $across_y}]
    rect metal4 [expr {$x - 0.7}] [expr {$y - 1.0}] [expr {$x + 0.7}] [expr {$y + 1.0}]
    rect metal4 [expr {$x - 0.7 * $across_x}] [expr {$y - 0.7 * $across_y}] \
        [expr {$vx + 0.4 * $dx + 0.7 * $across_x}] [expr {$vy + 0.4 * $dy + 0.7 * $across_y}]
    square via3 $vx $vy $big_via
}

proc draw_array {prefix} {
    global plan column_x row_y unit plate_margin bridge_w bridge_l via big_via north_edge
    global gap_nets bus_pitch bus_width strap_pitch edge_overhang

    # CORE UNITS AND BOTTOM-PLATE STUBS
    set reach_top [dict create]
    for {set c 0} {$c <= 16} {incr c} {
        set g [gap_of $c]
        set toward [expr {$g > $c ? 1 : -1}]
        set edge [expr {$column_x($c) + $toward * ($unit / 2 + $plate_margin)}]
        for {set r 0} {$r <= 7} {incr r} {
            set index [lindex $plan $c $r]
            set x $column_x($c)
            set y $row_y($r)
            mim $x $y $unit $unit
            set sy [expr {$y + 0.5 * $toward}]
            set sx [strap_x $g $index]
            rect metal3 [expr {$edge - $toward * 0.2}] [expr {$sy - 0.25}] [expr {$sx + $toward * $via / 2}] [expr {$sy + 0.25}]
            square via2 $sx $sy $via
            set key "$g,$index"
            if {![dict exists $reach_top $key] || [dict get $reach_top $key] < $sy} {
                dict set reach_top $key $sy
            }
        }
    }

    # TOP-PLATE STRAPS, BUS AND BRANCH
    # The outer MSB columns face the LSB column or the ring rather than another top plate, which
    # left P9 and S5 about 0.45 fF light together. Their metal4 is widened outward to make up the
    # fringe.
    set bus_y [expr {($row_y(7) + $row_y(8)) / 2}]
    set branch_x [expr {($column_x(0) + $column_x(1)) / 2}]
    set bottom [expr {$row_y(0) - $unit / 2 - $plate_margin}]
    for {set c 1} {$c <= 16} {incr c} {
        set low [expr {$column_x($c) - 0.7 - ($c == 1 ? $edge_overhang : 0)}]
        set high [expr {$column_x($c) + 0.7 + ($c == 16 ? $edge_overhang : 0)}]
        rect metal4 $low $bottom $high [expr {$bus_y + 0.5}]
    }
    rect metal4 [expr {$branch_x - 0.5}] [expr {$bus_y - 0.5}] [expr {$column_x(16) + 0.7}] [expr {$bus_y + 0.5}]
    rect metal4 [expr {$branch_x - 0.5}] [expr {$bus_y - 0.5}] [expr {$branch_x + 0.5}] $north_edge
    pin top_$prefix metal4 [expr {$branch_x - 0.5}] [expr {$north_edge - 1.0}] [expr {$branch_x + 0.5}] $north_edge

    # BRIDGE AND LSB NODE
    # The bridge's capm is the LSB node and its plate is the MSB node, reached through a via3 under
    # the branch.
    set x $column_x(0)
    set y $row_y(8)
    mim $x $y $bridge_w $bridge_l
    rect metal3 $x [expr {$y - 0.3}] [expr {$branch_x + $big_via / 2}] [expr {$y + 0.3}]
    square via3 $branch_x $y $big_via
    rect metal4 [expr {$x - 0.7}] $bottom [expr {$x + 0.7}] $north_edge
    pin lsb_$prefix metal4 [expr {$x - 0.7}] [expr {$north_edge - 1.0}] [expr {$x + 0.7}] $north_edge

    # DUMMY RING
    for {set c -1} {$c <= 17} {incr c} {
        dummy $column_x($c) $row_y(-1) 0 -1
        if {$c != 0} { dummy $column_x($c) $row_y(8) 0 1 }
    }
    for {set r 0} {$r <= 7} {incr r} {
        dummy $column_x(-1) $row_y($r) -1 0
        dummy $column_x(17) $row_y($r) 1 0
    }
    rect metal3 $column_x(-1) [expr {$row_y(-1) - 0.3}] $column_x(17) [expr {$row_y(-1) + 0.3}]
    rect metal3 $column_x(1) [expr {$row_y(8) - 0.3}] $column_x(17) [expr {$row_y(8) + 0.3}]
    foreach c {-1 17} {
        rect metal3 [expr {$column_x($c) - 0.3}] $row_y(-1) [expr {$column_x($c) + 0.3}] $row_y(8)
    }
    if {$prefix eq "p"} {
        pin vss metal3 [expr {$column_x(5) - 0.3}] [expr {$row_y(-1) - 0.3}] [expr {$column_x(5) + 0.3}] [expr {$row_y(-1) + 0.3}]
    }

    # BOTTOM-PLATE STRAPS AND BUSES
    # Each strap runs from its highest stub down to the bus of its net; index 0 lies nearest the array.
    set bus_top [expr {$row_y(-1) - $unit / 2 - $plate_margin - 2.2}]
    for {set index 0} {$index <= 17} {incr index} {
        set y [expr {$bus_top - $index * $bus_pitch}]
        set low ""
        set high ""
        dict for {key top} $reach_top {
            lassign [split $key ,] g net
            if {$net != $index} { continue }
            set sx [strap_x $g $index]
            rect metal2 [expr {$sx - $via / 2}] [expr {$y - $via / 2}] [expr {$sx + $via / 2}] [expr {$top + $via / 2}]
            square via2 $sx $y $via
            if {$low eq "" || $sx < $low} { set low $sx }
            if {$high eq "" || $sx > $high} { set high $sx }
        }
        rect metal3 [expr {$low - 0.3}] [expr {$y - $bus_width / 2}] [expr {$high + 0.3}] [expr {$y + $bus_width / 2}]
        pin $prefix$index metal3 [expr {$low - 0.3}] [expr {$y - $bus_width / 2}] [expr {$low + 0.3}] [expr {$y + $bus_width / 2}]
    }
}

# TOP CELL
# Ports are numbered in the schematic's order.
set ports {top_p top_n lsb_p lsb_n}
for {set k 0} {$k <= 17} {incr k} { lappend ports p$k }
for {set k 0} {$k <= 17} {incr k} { lappend ports n$k }
lappend ports vss

drc off
units internal
snap internal
load cdac_array -silent
foreach {side prefix} {-1 p 1 n} { draw_array $prefix }

# The two dummy rings meet across the seam on the drivers' side.
box values [expr {-$seam_half}]um [expr {$row_y(-1) - 0.3}]um [expr {$seam_half}]um [expr {$row_y(-1) + 0.3}]um
paint metal3

file mkdir build/gds build/lef
gds write build/gds/cdac_array.gds
lef write build/lef/cdac_array.lef -hide
quit -noprompt
