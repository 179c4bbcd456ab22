# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/strongarm_latch.tcl
# Writes build/gds/strongarm_latch.gds and build/lef/strongarm_latch.lef.

# FLOORPLAN
# Rows from south: vss tap, tail, input pair, NMOS cross pair, PMOS cross pair, precharge, vdd tap,
# then the logic under a vss tap. Local interconnect runs north-south and metal1 east-west between
# the rows. The clock reaches the tail and the precharge gates up both sides, never across the
# input pair's tracks.

set pitch 0.44
set west -5.8
set east 4.1

# Rows, as the south edge of each diffusion
set vss_south 0.24
set tail_y 1.15
set input_y 3.85
set cross_n_y [expr {$input_y + 3.25}]
set cross_p_y [expr {$cross_n_y + 1.7}]
set precharge_y [expr {$cross_p_y + 2.25}]
set vdd_rail [expr {$precharge_y + 2.0}]
set logic_p_y [expr {$vdd_rail + 0.5}]
set gap_level [expr {$logic_p_y + 2.365}]    ;# gate contacts of the logic
set logic_n_top [expr {$gap_level + 1.6}]
set vss_north [expr {$logic_n_top + 0.55}]
set north [expr {$vss_north + 0.24}]

# Tracks between the core rows
set in_n_track [expr {$input_y - 0.365}]
set in_p_track [expr {$input_y - 0.865}]
set tail_track [expr {$input_y - 1.365}]
set decide_n_low [expr {$cross_n_y - 0.365}]
set decide_p_low [expr {$cross_n_y - 0.865}]
set node_n_track [expr {$cross_n_y - 1.365}]
set node_p_track [expr {$cross_n_y - 1.865}]
set decide_n_mid [expr {$cross_n_y + 0.85}]
set decide_p_mid [expr {$cross_n_y + 1.35}]
set decide_n_high [expr {$cross_p_y + 0.865}]
set decide_p_high [expr {$cross_p_y + 1.365}]
set vdd_track [expr {$cross_p_y + 1.865}]
set clock_track [expr {$precharge_y + 1.365}]

# Metal2 verticals
set in_p_x -0.4
set in_n_x 0.4
set decide_p_x -0.6
set decide_n_x 0.6
set node_p_x -1.48
set node_n_x 1.48
set clock_x 3.52

# DRAWING PRIMITIVES
proc on_grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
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
proc m2 {x y1 y2} { rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.16}] }
proc mark {name layer x y} {
    box values [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name c $layer
}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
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
# joined under the column and contacted there. side is -1 below the row, +1 above it.
proc bridge {x edge side gates} {
    global pitch
    set west [expr {$x - 0.165}]
    set east [expr {$x + 0.165}]
    foreach g $gates {
        set gx [expr {$g eq "west" ? $x - $pitch / 2 : $x + $pitch / 2}]
        rect poly [expr {$gx - 0.075}] $edge [expr {$gx + 0.075}] [expr {$edge + $side * 0.3}]
        if {$g eq "west"} { set west [expr {$gx - 0.075}] } else { set east [expr {$gx + 0.075}] }
    }
    rect poly $west [expr {$edge + $side * 0.23}] $east [expr {$edge + $side * 0.5}]
    rect polycont [expr {$x - 0.085}] [expr {$edge + $side * 0.28}] [expr {$x + 0.085}] [expr {$edge + $side * 0.45}]
    li $x [expr {$edge + $side * 0.2}] [expr {$edge + $side * 0.53}]
    return [expr {$edge + $side * 0.365}]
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

# TAIL
# Two halves of two fingers, apart so that the inputs leave southward between them and the clock
# comes in from the sides.
foreach dir {-1 1} {
    set columns [row n [expr {$dir > 0 ? 0.88 : -1.76}] $tail_y 1.0 {vss tail vss}]
    set vss_west [lindex $columns 0]
    set tail_x [lindex $columns 1]
    set vss_east [lindex $columns 2]
    set pad [bridge $tail_x $tail_y -1 {west east}]
    stack $tail_x $pad
    track $tail_x [expr {$dir * $clock_x}] $pad
    via1_at [expr {$dir * $clock_x}] $pad
    foreach x [list $vss_west $vss_east] { li $x $vss_south $tail_y }
    li $tail_x [expr {$tail_y + 1.0}] $tail_track
    stack $tail_x $tail_track
}

# INPUT PAIR
# ABBA in units of two fingers round a shared drain, with a dummy at each end tied to tail.
set nets {tail tail node_p tail node_n tail node_n tail node_p tail tail}
set columns [row n -2.2 $input_y 1.0 $nets]
set top [expr {$input_y + 1.0}]
foreach x $columns net $nets {
    switch $net {
        tail {
            li $x $tail_track $input_y
            stack $x $tail_track
        }
        node_p { li $x $top $node_p_track; stack $x $node_p_track }
        node_n { li $x $top $node_n_track; stack $x $node_n_track }
    }
}
bridge [lindex $columns 0] $input_y -1 {east}
bridge [lindex $columns 10] $input_y -1 {west}
foreach i {2 8} {
    set x [lindex $columns $i]
    set pad [bridge $x $input_y -1 {west east}]
    li $x $pad $in_p_track
    stack $x $in_p_track
}
foreach i {4 6} {
    set x [lindex $columns $i]
    stack $x [bridge $x $input_y -1 {west east}]
}
track -2.4 2.4 $tail_track
track -1.52 1.52 $in_p_track
track -0.64 0.64 $in_n_track
via1_at $in_p_x $in_p_track
via1_at $in_n_x $in_n_track
m2 $in_p_x 0.16 $in_p_track
m2 $in_n_x 0.16 $in_n_track

# NMOS CROSS PAIR
# node_p and node_n can share no diffusion, so each unit of two fingers is a strip of its own, and all
# four strips are alike: A, B, B, A, with a dummy gate beyond each end of the row.
set top [expr {$cross_n_y + 0.5}]
foreach {x0 source drain} {-2.66 node_p decide_p -1.18 node_n decide_n 0.3 node_n decide_n 1.78 node_p decide_p} {
    set columns [row n $x0 $cross_n_y 0.5 [list $source $drain $source]]
    set x [lindex $columns 1]
    set pad [bridge $x $cross_n_y -1 {west east}]
    if {$drain eq "decide_p"} {
        stack $x $pad
        li $x $top $decide_p_mid
        stack $x $decide_p_mid
    } else {
        li $x $pad $decide_p_low
        stack $x $decide_p_low
        li $x $top $decide_n_mid
        stack $x $decide_n_mid
    }
    set track [expr {$source eq "node_p" ? $node_p_track : $node_n_track}]
    foreach x [list [lindex $columns 0] [lindex $columns 2]] {
        li $x $track $cross_n_y
        stack $x $track
    }
}
foreach x {-2.955 2.955} {
    rect poly [expr {$x - 0.075}] [expr {$cross_n_y - 0.13}] [expr {$x + 0.075}] [expr {$cross_n_y + 0.63}]
}

# PMOS CROSS PAIR
set nets {vdd vdd decide_p vdd decide_n vdd decide_n vdd decide_p vdd vdd}
set columns [row p -2.2 $cross_p_y 0.5 $nets]
set top [expr {$cross_p_y + 0.5}]
foreach x $columns net $nets {
    switch $net {
        vdd { li $x $top $vdd_track; stack $x $vdd_track }
        decide_p {
            li $x $decide_p_mid $cross_p_y
            stack $x $decide_p_mid
            stack $x [bridge $x $top 1 {west east}]
        }
        decide_n {
            # Joins the NMOS drain column beside it, whose contact carries both.
            set below [expr {$x > 0 ? 0.74 : -0.74}]
            li $x $decide_n_mid $cross_p_y
            rect locali [expr {min($x, $below) - 0.085}] [expr {$decide_n_mid - 0.085}] [expr {max($x, $below) + 0.085}] [expr {$decide_n_mid + 0.085}]
            set pad [bridge $x $top 1 {west east}]
            li $x $pad $decide_p_high
            stack $x $decide_p_high
        }
    }
}
bridge -2.2 $top 1 {east}
bridge 2.2 $top 1 {west}

# PRECHARGE
# Gates on the far side from the pair, on the clock track. Each drain meets its metal2 vertical
# inside the row.
set middle [expr {$precharge_y + 0.5}]
foreach {x0 nets} {-1.48 {node_p vdd decide_p} 0.6 {decide_n vdd node_n}} {
    set columns [row p $x0 $precharge_y 1.0 $nets]
    set vdd_x [lindex $columns 1]
    stack $vdd_x [bridge $vdd_x [expr {$precharge_y + 1.0}] 1 {west east}]
    li $vdd_x $vdd_track $precharge_y
    stack $vdd_x $vdd_track
    stack2 [lindex $columns 0] $middle
    stack2 [lindex $columns 2] $middle
}

# CORE TRACKS AND VERTICALS
track -2.86 2.86 $node_p_track
track -1.68 1.68 $node_n_track
track -0.94 0.94 $decide_p_low
track -2.42 2.42 $decide_n_low
track -0.94 0.94 $decide_n_mid
track -2.42 2.42 $decide_p_mid
track -1.52 1.52 $decide_n_high
track -0.8 0.8 $decide_p_high
track -2.4 2.4 $vdd_track
track [expr {-$clock_x - 0.2}] [expr {$clock_x + 0.2}] $clock_track

foreach {x y1 y2} [list $node_p_x $node_p_track $middle $node_n_x $node_n_track $middle] {
    via1_at $x $y1
    m2 $x $y1 $y2
}
foreach {x low mid high} [list $decide_p_x $decide_p_low $decide_p_mid $decide_p_high \
                               $decide_n_x $decide_n_low $decide_n_mid $decide_n_high] {
    foreach y [list $low $mid $high] { via1_at $x $y }
    m2 $x $low [expr {$gap_level - 0.5}]
}
foreach x [list -$clock_x $clock_x] {
    via1_at $x $clock_track
}
m2 -$clock_x [expr {$tail_y - 0.365}] [expr {$gap_level - 0.5}]
m2 $clock_x [expr {$tail_y - 0.365}] $clock_track
via1_at 0 $vdd_track
via1_at 0 $vdd_rail
m2 0 $vdd_track $vdd_rail

# CLOCK BUFFER
set clock_n [inverter -4.96 1 0.84 0.42]
set clock [inverter -3.96 1 2.0 1.0]
rect locali $clock_n [expr {$gap_level - 0.085}] -3.96 [expr {$gap_level + 0.085}]
stack2 $clock [expr {$gap_level - 0.5}]
stack2 -4.96 $gap_level
m2 -4.96 $gap_level [expr {$north - 0.16}]

# DECISION BUFFERS AND SET-RESET LATCH
# Mirrored halves: decide_p sets q through set_in and the west NOR (qb), decide_n resets it.
foreach dir {-1 1} {
    set buffer [expr {$dir * 0.6}]
    set out [inverter $buffer $dir 0.84 0.42]
    li $buffer [expr {$gap_level - 0.585}] $gap_level
    stack2 $buffer [expr {$gap_level - 0.5}]
    set gate [expr {$dir * 1.6}]
    set nor_out($dir) [nor $gate $dir 1.68 0.42]
    rect locali $out [expr {$gap_level - 0.085}] $gate [expr {$gap_level + 0.085}]
    set loop_in($dir) [expr {$dir * 2.92}]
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
mark node_p metal1 -2.6 $node_p_track
mark node_n metal1 0 $node_n_track
mark decide_p metal1 -2.0 $decide_p_mid
mark decide_n metal1 0 $decide_n_mid
mark clock metal1 0 $clock_track
mark set_in locali -1.3 $gap_level
mark reset_in locali 1.3 $gap_level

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
