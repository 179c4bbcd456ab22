# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strongarm_latch.tcl
# Writes build/gds/strongarm_latch.gds and build/lef/strongarm_latch.lef.

# FLOORPLAN
# Rows from south: vss tap, tail, input pair, NMOS cross pair, PMOS cross pair, precharge, vdd tap,
# then the logic under a vss tap. Local interconnect runs north-south and metal1 east-west between
# the rows.
# The core is drawn for the west half and painted again mirrored about x = 0, because a tenth of a
# femtofarad more on one node than on its partner moves the trip point by about 0.6 mV. Every half
# holds one finger of each net of a pair, A B, and the mirror repeats it as A B with the nets
# exchanged. Each net then has one finger at the row end and one beside the axis, so both see the
# same surroundings, and field poly dummies stand beyond the row ends. Each half joins its own
# devices on its own tracks. The halves of a net meet only in the metal3 crossings between vss
# shields. The clock comes down the axis and splits alike to both sides.
# The matched fingers are two a side, each half the schematic's width (input pair 2 um, both cross
# pairs 1 um). The kit's mismatch model spreads a narrow finger far more than its area explains,
# and the simulation draws each finger alone although LVS merges them. A diode at tt (48 samples)
# gives these Vgs sigmas:
#   NMOS 4 um at 10 uA: 6.5 mV as one device or two 2 um fingers, 10.3 mV as four 1 um fingers
#   NMOS 2 um at 5 uA: 11.2 mV as one device, 15.7 mV as two 1 um fingers, 23.7 mV as four 0.5 um
#   PMOS 2 um at 5 uA: 8.5 mV as one device, 7.2 mV as two 1 um fingers, 8.2 mV as four 0.5 um

set pitch 0.44
set west -5.8
set east 4.1

# Rows, as the south edge of each diffusion
set input_width 2.0
set cross_width 1.0
set vss_south 0.24
set tail_y 1.15
set input_y 3.85
set cross_n_y [expr {$input_y + $input_width + 2.25}]
set cross_p_y [expr {$cross_n_y + $cross_width + 1.2}]
set precharge_y [expr {$cross_p_y + $cross_width + 1.75}]
set vdd_rail [expr {$precharge_y + 2.0}]
set logic_p_y [expr {$vdd_rail + 0.5}]
set gap_level [expr {$logic_p_y + 2.365}]    ;# gate contacts of the logic
set logic_n_top [expr {$gap_level + 1.6}]
set vss_north [expr {$logic_n_top + 0.55}]
set north [expr {$vss_north + 0.24}]

# Tracks between the core rows, west half
set in_n_track [expr {$input_y - 0.365}]
set in_p_track [expr {$input_y - 0.865}]
set tail_track [expr {$input_y - 1.365}]
set node_near [expr {$input_y + $input_width + 0.385}]     ;# node_p in the west half
set node_far [expr {$input_y + $input_width + 0.885}]      ;# node_n in the west half
set cross_gates [expr {$cross_n_y - 0.365}]
set decide_low [expr {$cross_n_y + $cross_width + 0.35}]   ;# decide_p in the west half
set decide_high [expr {$cross_n_y + $cross_width + 0.85}]  ;# decide_n in the west half
set pmos_gates [expr {$cross_p_y + $cross_width + 0.365}]
set vdd_track [expr {$cross_p_y + $cross_width + 1.365}]
set clock_track [expr {$precharge_y + 1.365}]

# Metal2 verticals, west half. The mirror of an own net's vertical carries its partner.
set in_p_x -0.4
set in_n_x 0.4
set node_own_x -1.7         ;# node_p, from the pair to the precharge
set node_other_x -0.3       ;# node_n, from its track to the crossing
set decide_own_x -0.82      ;# decide_p, from the cross pair to the logic
set decide_other_x -2.6     ;# decide_n, from the cross pair gates to the PMOS gates
set vdd_x -2.9
set clock_x -3.52

# Metal3 crossings between the halves, with vss shields between and beside them
set shields {}
foreach offset {0.365 2.465 4.565} { lappend shields [expr {$node_far + $offset}] }
set node_p_crossing [expr {$node_far + 1.065}]
set node_n_crossing [expr {$node_far + 1.765}]
set decide_p_crossing [expr {$node_far + 3.165}]
set decide_n_crossing [expr {$node_far + 3.865}]
set clock_run [expr {$north - 0.4}]

# DRAWING PRIMITIVES
source layout/draw.tcl
# Every x is multiplied by side, so the west half is painted again mirrored with side -1.
set side 1
proc place {x1 y1 x2 y2} {
    global side
    set x1 [expr {$x1 * $side}]
    set x2 [expr {$x2 * $side}]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}
proc li {x y1 y2} { rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc mcon_at {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# A diffusion column taken up to metal1, or on to metal2
proc stack {x y} { mcon_at $x $y }
proc stack2 {x y} { mcon_at $x $y; via1_at $x $y }
proc track {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc m3 {x1 x2 y} { rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m2 {x y1 y2} { rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.16}] }
proc mark {name layer x y} {
    box values [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name c $layer
}

# DEVICE ROWS
# One diffusion strip from column x0 eastward, a contact on every column whose net is not "-", and a
# gate between each pair of columns. Returns the column centres.
proc row {kind x0 y w nets} {
    global pitch
    set columns {}
    for {set i 0} {$i < [llength $nets]} {incr i} { lappend columns [expr {$x0 + $i * $pitch}] }
    set last [lindex $columns end]
    rect ${kind}diff [expr {$x0 - 0.145}] $y [expr {$last + 0.145}] [expr {$y + $w}]
    for {set i 0} {$i < [llength $nets] - 1} {incr i} {
        set g [expr {[lindex $columns $i] + $pitch / 2}]
        rect poly [expr {$g - 0.075}] [expr {$y - 0.13}] [expr {$g + 0.075}] [expr {$y + $w + 0.13}]
    }
    foreach x $columns net $nets {
        if {$net eq "-"} { continue }
        li $x [expr {$y - 0.02}] [expr {$y + $w + 0.02}]
        rect ${kind}diffc [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    }
    return $columns
}

# Gate contact beside a diffusion edge at column x: the gates on the sides listed (west, east) are
# joined under the column and contacted there. toward is -1 below the row, +1 above it.
proc bridge {x edge toward gates} {
    global pitch
    set west [expr {$x - 0.165}]
    set east [expr {$x + 0.165}]
    foreach g $gates {
        set gx [expr {$g eq "west" ? $x - $pitch / 2 : $x + $pitch / 2}]
        rect poly [expr {$gx - 0.075}] $edge [expr {$gx + 0.075}] [expr {$edge + $toward * 0.3}]
        if {$g eq "west"} { set west [expr {$gx - 0.075}] } else { set east [expr {$gx + 0.075}] }
    }
    rect poly $west [expr {$edge + $toward * 0.23}] $east [expr {$edge + $toward * 0.5}]
    rect polycont [expr {$x - 0.085}] [expr {$edge + $toward * 0.28}] [expr {$x + 0.085}] [expr {$edge + $toward * 0.45}]
    li $x [expr {$edge + $toward * 0.2}] [expr {$edge + $toward * 0.53}]
    return [expr {$edge + $toward * 0.365}]
}

# Field poly beyond the end of a row, as a dummy gate that forms no device
proc dummy_gate {x y w} {
    rect poly [expr {$x - 0.075}] [expr {$y - 0.13}] [expr {$x + 0.075}] [expr {$y + $w + 0.13}]
}

# TAP RAILS
proc tap_rail {kind y} {
    global west east
    rect ${kind}subdiff [expr {$west + 0.25}] [expr {$y - 0.17}] [expr {$east - 0.25}] [expr {$y + 0.17}]
    rect locali [expr {$west + 0.25}] [expr {$y - 0.17}] [expr {$east - 0.25}] [expr {$y + 0.17}]
    rect ${kind}subdiffcont [expr {$west + 0.37}] [expr {$y - 0.085}] [expr {$east - 0.37}] [expr {$y + 0.085}]
    rect mcon [expr {$west + 0.37}] [expr {$y - 0.085}] [expr {$east - 0.37}] [expr {$y + 0.085}]
    rect metal1 $west [expr {$y - 0.24}] $east [expr {$y + 0.24}]
}

# LOGIC GATES
# P devices stand on logic_p_y and N devices hang from logic_n_top; their gates run through between.
# Every gate is contacted at gap_level beside its device, at column x. dir is +1 to grow east, -1 west.
proc logic_gate {gx x} {
    global gap_level
    rect poly $gx [expr {$gap_level - 0.135}] $x [expr {$gap_level + 0.135}]
    rect poly [expr {$x - 0.165}] [expr {$gap_level - 0.135}] [expr {$x + 0.165}] [expr {$gap_level + 0.135}]
    rect polycont [expr {$x - 0.085}] [expr {$gap_level - 0.085}] [expr {$x + 0.085}] [expr {$gap_level + 0.085}]
    li $x [expr {$gap_level - 0.165}] [expr {$gap_level + 0.165}]
}
proc logic_strip {kind x0 dir w nets} {
    global logic_p_y logic_n_top pitch vdd_rail
    set y [expr {$kind eq "p" ? $logic_p_y : $logic_n_top - $w}]
    set start [expr {$dir > 0 ? $x0 : $x0 - ([llength $nets] - 1) * $pitch}]
    if {$dir < 0} { set nets [lreverse $nets] }
    row $kind $start $y $w $nets
    if {$kind eq "p"} {
        foreach x [column_list $start [llength $nets]] net $nets {
            if {$net eq "vdd"} { li $x $vdd_rail $y }
        }
    } else {
        foreach x [column_list $start [llength $nets]] net $nets {
            if {$net eq "vss"} { li $x [expr {$y + $w}] [expr {$logic_n_top + 0.4}] }
        }
    }
}
proc column_list {x0 n} {
    global pitch
    set columns {}
    for {set i 0} {$i < $n} {incr i} { lappend columns [expr {$x0 + $i * $pitch}] }
    return $columns
}
proc gates_through {x0 dir n} {
    global logic_p_y logic_n_top pitch
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {$x0 + $dir * ($i + 0.5) * $pitch}]
        rect poly [expr {$g - 0.075}] [expr {$logic_p_y - 0.13}] [expr {$g + 0.075}] [expr {$logic_n_top + 0.13}]
    }
}

# Inverter: supply at column 0, output at column 1, gate contact under column 0.
proc inverter {x0 dir wp wn} {
    global pitch logic_p_y logic_n_top
    logic_strip p $x0 $dir $wp {vdd out}
    logic_strip n $x0 $dir $wn {vss out}
    gates_through $x0 $dir 1
    logic_gate [expr {$x0 + $dir * $pitch / 2}] $x0
    set out [expr {$x0 + $dir * $pitch}]
    li $out [expr {$logic_p_y + $wp}] [expr {$logic_n_top - $wn}]
    return $out
}

# NOR: P in series (vdd, mid, out), N in parallel (vss, out, vss). Input a is contacted under column 0,
# input b beyond column 2. Returns the output column, which is column 2 below the bend.
proc nor {x0 dir wp wn} {
    global pitch logic_p_y logic_n_top gap_level
    logic_strip p $x0 $dir $wp {vdd - out}
    logic_strip n $x0 $dir $wn {vss out vss}
    gates_through $x0 $dir 2
    logic_gate [expr {$x0 + $dir * $pitch / 2}] $x0
    logic_gate [expr {$x0 + $dir * 1.5 * $pitch}] [expr {$x0 + $dir * 3 * $pitch}]
    set bend [expr {$gap_level + 0.9}]
    set c1 [expr {$x0 + $dir * $pitch}]
    set c2 [expr {$x0 + $dir * 2 * $pitch}]
    li $c1 [expr {$bend - 0.085}] [expr {$logic_n_top - $wn}]
    rect locali [expr {$c1 - $dir * 0.085}] [expr {$bend - 0.085}] [expr {$c2 + $dir * 0.085}] [expr {$bend + 0.085}]
    li $c2 [expr {$logic_p_y + $wp}] [expr {$bend + 0.085}]
    return $c2
}

# TOP CELL
set ports {in_p in_n clk q qb vdd vss}

drc off
units internal
snap internal
load strongarm_latch -silent

# SUPPLY RAILS
tap_rail p $vss_south
tap_rail n $vdd_rail
tap_rail p $vss_north
rect nwell $west [expr {$cross_p_y - 0.3}] $east [expr {$logic_p_y + 2.45}]

# CORE, WEST HALF AND ITS MIRROR
# Written for the west half, where the own nets are node_p and decide_p. With side -1 the same
# shapes land east and carry node_n and decide_n.
foreach side {1 -1} {

    # Tail: one half of two fingers, gates fed from the clock vertical beside it
    set columns [row n -1.76 $tail_y 1.0 {vss tail vss}]
    set tail_x [lindex $columns 1]
    set pad [bridge $tail_x $tail_y -1 {west east}]
    stack $tail_x $pad
    track $clock_x $tail_x $pad
    via1_at $clock_x $pad
    foreach x [list [lindex $columns 0] [lindex $columns 2]] { li $x $vss_south $tail_y }
    li $tail_x [expr {$tail_y + 1.0}] $tail_track
    stack $tail_x $tail_track
    track $tail_x 0 $tail_track

    # Input pair: one finger of each input round a shared source, A B, which the mirror repeats
    # as A B. The west half holds the in_p finger of node_p and the in_n finger of node_n.
    set columns [row n -1.32 $input_y $input_width {node_p tail node_n}]
    set top [expr {$input_y + $input_width}]
    set x [lindex $columns 1]
    li $x $tail_track $input_y
    stack $x $tail_track
    set own [lindex $columns 0]
    set other [lindex $columns 2]
    li $own $top $node_near
    stack $own $node_near
    li $other $top $node_far
    stack $other $node_far
    # Each gate is contacted below its drain. The input tracks are drawn once, after the loop.
    bridge $own $input_y -1 {east}
    bridge $other $input_y -1 {west}
    dummy_gate -1.77 $input_y $input_width     ;# off the pitch, poly spacing from the bridge

    # NMOS cross pair: one finger of each, A B, on strips of their own
    set columns [row n -2.66 $cross_n_y $cross_width {node_p decide_p}]
    set a_drain [lindex $columns 1]
    li [lindex $columns 0] $node_near $cross_n_y
    stack [lindex $columns 0] $node_near
    stack $a_drain [bridge $a_drain $cross_n_y -1 {west}]
    li $a_drain [expr {$cross_n_y + $cross_width}] $decide_low
    stack $a_drain $decide_low

    set columns [row n -1.18 $cross_n_y $cross_width {node_n decide_n}]
    set b_drain [lindex $columns 1]
    li [lindex $columns 0] $node_far $cross_n_y
    stack [lindex $columns 0] $node_far
    stack $b_drain [bridge $b_drain $cross_n_y -1 {west}]
    li $b_drain [expr {$cross_n_y + $cross_width}] $decide_high
    stack $b_drain $decide_high
    dummy_gate -2.955 $cross_n_y $cross_width

    # PMOS cross pair: drawn like the input pair, round a shared vdd column
    set columns [row p -1.32 $cross_p_y $cross_width {decide_p vdd decide_n}]
    set top [expr {$cross_p_y + $cross_width}]
    set x [lindex $columns 1]
    li $x $top $vdd_track
    stack $x $vdd_track
    dummy_gate -1.77 $cross_p_y $cross_width
    set own [lindex $columns 0]
    set other [lindex $columns 2]
    li $own $decide_low $cross_p_y
    stack $own $decide_low
    li $other $decide_high $cross_p_y
    # The NMOS and PMOS drains of decide_n stand 0.3 um apart, too close for two contacts, so the
    # PMOS column joins the NMOS one in local interconnect.
    rect locali [expr {$b_drain - 0.085}] [expr {$decide_high - 0.085}] [expr {$other + 0.085}] [expr {$decide_high + 0.085}]
    stack $own [bridge $own $top 1 {east}]
    stack $other [bridge $other $top 1 {west}]

    # Precharge: gates on the clock track above, drains taken up to their verticals
    set columns [row p $node_own_x $precharge_y 1.0 {node_p vdd decide_p}]
    set vdd_column [lindex $columns 1]
    stack $vdd_column [bridge $vdd_column [expr {$precharge_y + 1.0}] 1 {west east}]
    li $vdd_column $vdd_track $precharge_y
    stack $vdd_column $vdd_track
    set middle [expr {$precharge_y + 0.5}]
    stack2 [lindex $columns 0] $middle
    stack2 [lindex $columns 2] $middle

    # Tracks of the half
    track $node_own_x $own $node_near
    track -2.66 -1.32 $node_near
    track -1.18 $node_other_x $node_far
    track $decide_other_x $a_drain $cross_gates
    track $b_drain $decide_own_x $cross_gates
    track $a_drain $decide_own_x $decide_low
    track $decide_other_x $b_drain $decide_high
    track $decide_other_x -1.32 $pmos_gates
    track $decide_own_x -0.44 $pmos_gates
    track $vdd_x 0 $vdd_track
    track $clock_x 0 $clock_track

    # Verticals of the half
    via1_at $node_own_x $node_near
    via1_at $node_own_x $middle
    m2 $node_own_x $node_near $middle
    via1_at $node_other_x $node_far
    m2 $node_other_x $node_far $node_n_crossing
    foreach y [list $cross_gates $decide_low $pmos_gates] { via1_at $decide_own_x $y }
    m2 $decide_own_x $cross_gates [expr {$gap_level - 0.5}]
    foreach y [list $cross_gates $decide_high $pmos_gates] { via1_at $decide_other_x $y }
    m2 $decide_other_x $cross_gates $pmos_gates
    via1_at $vdd_x $vdd_track
    via1_at $vdd_x $vdd_rail
    m2 $vdd_x $vdd_track $vdd_rail
    via1_at $clock_x $clock_track
    m2 $clock_x [expr {$tail_y - 0.365}] $clock_track
}
set side 1

# INPUT GATES
# Drawn once, since each input joins one unit in each half. Their tracks lie south of the pair, away
# from the node nets.
set in_pad [expr {$input_y - 0.365}]
foreach x {-1.32 0.44} {
    li $x $in_pad $in_p_track
    stack $x $in_p_track
}
foreach x {-0.44 1.32} { stack $x $in_pad }
track -1.32 0.44 $in_p_track
track -0.44 1.32 $in_n_track
via1_at $in_p_x $in_p_track
via1_at $in_n_x $in_n_track
m2 $in_p_x 0.16 $in_p_track
m2 $in_n_x 0.16 $in_n_track

# CROSSINGS BETWEEN THE HALVES
# Each net's metal3 run spans from its own vertical to the mirror of its partner's, so the two runs
# of a pair are mirror images at different heights, each with a shield on its far side.
m3 $node_own_x [expr {-$node_other_x}] $node_p_crossing
m3 [expr {-$node_own_x}] $node_other_x $node_n_crossing
m3 $decide_own_x [expr {-$decide_other_x}] $decide_p_crossing
m3 [expr {-$decide_own_x}] $decide_other_x $decide_n_crossing
foreach {x y} [list $node_own_x $node_p_crossing [expr {-$node_other_x}] $node_p_crossing \
                   [expr {-$node_own_x}] $node_n_crossing $node_other_x $node_n_crossing \
                   $decide_own_x $decide_p_crossing [expr {-$decide_other_x}] $decide_p_crossing \
                   [expr {-$decide_own_x}] $decide_n_crossing $decide_other_x $decide_n_crossing] {
    via2_at $x $y
}
foreach y $shields { m3 [expr {$west + 0.05}] [expr {$east - 0.05}] $y }

# CLOCK BUFFER
# West of the logic. Its output runs north of the logic in metal3 and comes down on the axis.
set clock_n [inverter -4.96 1 0.84 0.42]
set clock [inverter -3.96 1 2.0 1.0]
rect locali $clock_n [expr {$gap_level - 0.085}] -3.96 [expr {$gap_level + 0.085}]
stack2 $clock [expr {$gap_level - 0.5}]
via2_at $clock [expr {$gap_level - 0.5}]
rect metal3 [expr {$clock - 0.15}] [expr {$gap_level - 0.5}] [expr {$clock + 0.15}] [expr {$clock_run + 0.15}]
# The run goes on east of the axis nearly as far, so both decision buffers see it alike.
m3 $clock [expr {-$clock - 0.3}] $clock_run
via2_at 0 $clock_run
m2 0 $clock_track $clock_run
via1_at 0 $clock_track
stack2 -4.96 $gap_level
m2 -4.96 $gap_level [expr {$north - 0.16}]

# DECISION BUFFERS AND SET-RESET LATCH
# Mirrored halves: decide_p sets q through set_in and the west NOR (qb), decide_n resets it.
foreach dir {-1 1} {
    set buffer [expr {$dir * -$decide_own_x}]
    set out [inverter $buffer $dir 0.84 0.42]
    li $buffer [expr {$gap_level - 0.585}] $gap_level
    stack2 $buffer [expr {$gap_level - 0.5}]
    set gate [expr {$buffer + $dir * 1.0}]
    set nor_out($dir) [nor $gate $dir 1.68 0.42]
    rect locali $out [expr {$gap_level - 0.085}] $gate [expr {$gap_level + 0.085}]
    set loop_in($dir) [expr {$gate + $dir * 1.32}]
}
# West NOR drives qb on the upper track, east NOR drives q on the lower one.
set q_y $gap_level
set qb_y [expr {$gap_level + 0.5}]
stack $nor_out(1) $q_y
stack $loop_in(-1) $q_y
track $loop_in(-1) $nor_out(1) $q_y
stack $nor_out(-1) $qb_y
li $loop_in(1) $gap_level $qb_y
stack $loop_in(1) $qb_y
track $nor_out(-1) $loop_in(1) $qb_y
via1_at $nor_out(1) $q_y
m2 $nor_out(1) $q_y [expr {$north - 0.16}]
via1_at $nor_out(-1) $qb_y
m2 $nor_out(-1) $qb_y [expr {$north - 0.16}]

# VSS BETWEEN THE RAILS
foreach x [list [expr {$west + 0.25}] [expr {$east - 0.25}]] {
    foreach y [list $vss_south $vss_north] { via1_at $x $y; via2_at $x $y }
    rect metal3 [expr {$x - 0.2}] [expr {$vss_south - 0.2}] [expr {$x + 0.2}] [expr {$vss_north + 0.2}]
}

# INNER NET LABELS
mark tail metal1 0 $tail_track
mark node_p metal1 -2.2 $node_near
mark node_n metal1 2.2 $node_near
mark decide_p metal1 -1.8 $decide_low
mark decide_n metal1 1.8 $decide_low
mark clock metal1 -1.0 $clock_track
mark set_in locali -1.5 $gap_level
mark reset_in locali 1.5 $gap_level

# PORTS
pin in_p metal2 [expr {$in_p_x - 0.16}] 0 [expr {$in_p_x + 0.16}] 0.32
pin in_n metal2 [expr {$in_n_x - 0.16}] 0 [expr {$in_n_x + 0.16}] 0.32
pin clk metal2 -5.12 [expr {$north - 0.32}] -4.8 $north
pin q metal2 [expr {$nor_out(1) - 0.16}] [expr {$north - 0.32}] [expr {$nor_out(1) + 0.16}] $north
pin qb metal2 [expr {$nor_out(-1) - 0.16}] [expr {$north - 0.32}] [expr {$nor_out(-1) + 0.16}] $north
pin vdd metal1 $west [expr {$vdd_rail - 0.24}] [expr {$west + 0.5}] [expr {$vdd_rail + 0.24}]
pin vss metal1 $west 0 [expr {$west + 0.5}] 0.48

file mkdir build/gds build/lef
gds write build/gds/strongarm_latch.gds
lef write build/lef/strongarm_latch.lef -hide
quit -noprompt
