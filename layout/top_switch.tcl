# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/top_switch.tcl
# Writes build/gds/top_switch.gds and build/lef/top_switch.lef.

# FLOOR PLAN
# The block's axis is x = 0. The two top-plate switches sit south of the logic, xtop_p to the west
# and xtop_n to the east as mirror images, and share one poly bar whose contact lies on the axis.
# The reset buffer is centred on the axis with its output between its two fingers, so reset_buf
# runs straight down to that contact. The input inverter and the PMOS LSB switch are east of the
# buffer, the NMOS LSB switch west of it.

set end_region 0.29      ;# contact, its diffusion surround and the gate spacing
set mid_region 0.40      ;# contact between two gates
set contact 0.17

set top_w 4.0            ;# two fingers of 4 um for each 8 um switch
set top_inner 1.5        ;# axis to the switches' inner source
set top_bar_y 4.5        ;# shared poly bar of the top switches
set vcm_bar_y 5.4
set vss_rail_y 6.3
set nmos_y 7.2
set gap_bar_y 8.0        ;# reset_b poly bar of the buffer
set buf_route_y 8.8      ;# reset_buf to the NMOS LSB switch
set pmos_y 10.0
set vdd_rail_y 12.0
set north_edge 13.4
set south_edge -1.2

# DRAWING
# side is -1 west of the axis and +1 east of it; x is measured from the axis toward that side.
set side 1
source layout/draw.tcl
proc place {x1 y1 x2 y2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [on_grid $a]um [on_grid $y1]um [on_grid $b]um [on_grid $y2]um
}

# A transistor of nf fingers with its diffusion's south-west corner at x, y. Returns the centres of
# its contact columns, west to east, and leaves the gate poly 0.13 um beyond the diffusion.
proc device {kind x y w l nf} {
    global end_region mid_region contact
    if {$kind eq "n"} { set diff ndiff; set gate nfet; set cont ndc } else { set diff pdiff; set gate pfet; set cont pdc }
    set width [expr {2 * $end_region + $nf * $l + ($nf - 1) * $mid_region}]
    rect $diff $x $y [expr {$x + $width}] [expr {$y + $w}]
    set centres [list [expr {$x + $end_region - 0.06 - $contact / 2}]]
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
    lappend centres [expr {$edge + 0.06 + $contact / 2}]
    foreach c $centres {
        rect $cont [expr {$c - $contact / 2}] [expr {$y + 0.06}] [expr {$c + $contact / 2}] [expr {$y + $w - 0.06}]
        rect li [expr {$c - $contact / 2}] [expr {$y - 0.02}] [expr {$c + $contact / 2}] [expr {$y + $w + 0.02}]
    }
    return $centres
}

# Gate x range of finger k of a device drawn by device
proc gate_range {x l k} {
    global end_region mid_region
    set low [expr {$x + $end_region + $k * ($l + $mid_region)}]
    return [list $low [expr {$low + $l}]]
}

# Poly contact centred at x, y with its li
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    square pc $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# li to metal1 at x, y
proc li_m1 {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# metal1 to metal2 at x, y
proc m1_m2 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# li to metal2 at x, y
proc li_m2 {x y} {
    li_m1 $x $y
    m1_m2 $x $y
}

# A substrate or well tap strip from x1 to x2 centred at y, tied up to the metal1 rail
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

# TOP CELL
set ports {top_p top_n lsb_p lsb_n vcm vlsb vref reset vdd vss}

drc off
units internal
snap internal
load top_switch -silent

# TOP-PLATE SWITCHES
# Sources outside, the plate in the middle, gates joined by the poly bar across the axis.
set top_centres {}
foreach {side name} {-1 top_p 1 top_n} {
    set centres [device n $top_inner 0 $top_w 0.15 2]
    set top_centres $centres
    foreach k {0 1} {
        lassign [gate_range $top_inner 0.15 $k] low high
        rect poly $low $top_w $high $top_bar_y
    }
    lassign $centres source_in drain source_out
    foreach c [list $source_in $source_out] {
        rect m1 [expr {$c - 0.145}] 0.0 [expr {$c + 0.145}] [expr {$vcm_bar_y + 0.5}]
        for {set y 0.3} {$y < $top_w} {set y [expr {$y + 0.5}]} { square mcon $c $y 0.17 }
        m1_m2 $c [expr {$vcm_bar_y + 0.25}]
    }
    rect m1 [expr {$drain - 0.145}] $south_edge [expr {$drain + 0.145}] $top_w
    for {set y 0.3} {$y < $top_w} {set y [expr {$y + 0.5}]} { square mcon $drain $y 0.17 }
    pin $name m1 [expr {$drain - 0.145}] $south_edge [expr {$drain + 0.145}] [expr {$south_edge + 0.5}]
}
set side 1
set outer [expr {[lindex $top_centres 2] + 0.145}]
rect poly [expr {-[lindex [gate_range $top_inner 0.15 1] 1]}] $top_bar_y [lindex [gate_range $top_inner 0.15 1] 1] [expr {$top_bar_y + 0.4}]
poly_contact 0 [expr {$top_bar_y + 0.2}]
rect m2 [expr {-$outer}] $vcm_bar_y $outer [expr {$vcm_bar_y + 0.5}]
pin vcm m2 -0.3 $vcm_bar_y 0.3 [expr {$vcm_bar_y + 0.5}]

# RESET BUFFER
# Two fingers each with reset_buf between them on the axis
set buffer_x -0.64
device n $buffer_x $nmos_y 0.5 0.15 2
device p $buffer_x $pmos_y 1.0 0.15 2
foreach k {0 1} {
    lassign [gate_range $buffer_x 0.15 $k] low high
    rect poly $low [expr {$nmos_y + 0.5}] $high $pmos_y
}
rect poly [lindex [gate_range $buffer_x 0.15 0] 0] $gap_bar_y 1.0 [expr {$gap_bar_y + 0.33}]
poly_contact 0.87 [expr {$gap_bar_y + 0.165}]
rect li -0.085 [expr {$top_bar_y + 0.035}] 0.085 $pmos_y
li_m1 0 [expr {$buf_route_y + 0.15}]
foreach x {-0.495 0.495} {
    rect li [expr {$x - 0.085}] [expr {$vss_rail_y + 0.1}] [expr {$x + 0.085}] $nmos_y
    li_m1 $x [expr {$vss_rail_y + 0.25}]
    rect li [expr {$x - 0.085}] [expr {$pmos_y + 1.0}] [expr {$x + 0.085}] [expr {$vdd_rail_y + 0.4}]
}

# INPUT INVERTER
set inverter_x 1.14
lassign [device n $inverter_x $nmos_y 0.42 0.15 1] source drain
device p $inverter_x $pmos_y 0.84 0.15 1
lassign [gate_range $inverter_x 0.15 0] low high
rect poly $low [expr {$nmos_y + 0.42}] $high $pmos_y
rect poly $low [expr {$pmos_y + 0.84}] $high [expr {$pmos_y + 1.43}]
rect poly $low [expr {$pmos_y + 1.1}] 2.1 [expr {$pmos_y + 1.43}]
poly_contact 1.935 [expr {$pmos_y + 1.265}]
li_m2 1.935 [expr {$pmos_y + 1.265}]
rect m2 1.785 [expr {$pmos_y + 1.265}] 2.085 $north_edge
pin reset m2 1.785 [expr {$north_edge - 0.5}] 2.085 $north_edge
rect li [expr {$source - 0.085}] [expr {$vss_rail_y + 0.1}] [expr {$source + 0.085}] $nmos_y
rect li [expr {$source - 0.085}] [expr {$pmos_y + 0.84}] [expr {$source + 0.085}] [expr {$vdd_rail_y + 0.4}]
rect li [expr {$drain - 0.085}] [expr {$nmos_y + 0.42}] [expr {$drain + 0.085}] $pmos_y
rect li 0.87 [expr {$gap_bar_y + 0.08}] 2.965 [expr {$gap_bar_y + 0.25}]
tag reset_b li 1.2 [expr {$gap_bar_y + 0.08}] 1.4 [expr {$gap_bar_y + 0.25}]

# LSB SWITCHES
# The PMOS one to the east on reset_b, the NMOS one to the west on reset_buf, each with its two
# nets up to the north edge on metal2.
set lsb_x 2.6
lassign [device p $lsb_x $pmos_y 0.42 0.15 1] west east
lassign [gate_range $lsb_x 0.15 0] low high
rect poly $low [expr {$gap_bar_y + 0.165}] $high $pmos_y
poly_contact 2.965 [expr {$gap_bar_y + 0.165}]
foreach {x name} [list $west vref $east lsb_n] {
    li_m2 $x [expr {$pmos_y + 0.21}]
    rect m2 [expr {$x - 0.145}] [expr {$pmos_y + 0.21}] [expr {$x + 0.145}] $north_edge
    pin $name m2 [expr {$x - 0.145}] [expr {$north_edge - 0.5}] [expr {$x + 0.145}] $north_edge
}

set side -1
lassign [device n $lsb_x $nmos_y 0.42 0.15 1] inner outer
rect poly $low [expr {$nmos_y + 0.42}] $high [expr {$buf_route_y + 0.15}]
poly_contact 2.965 [expr {$buf_route_y + 0.15}]
li_m1 2.965 [expr {$buf_route_y + 0.15}]
rect m1 -0.145 $buf_route_y 3.11 [expr {$buf_route_y + 0.3}]
tag reset_buf m1 1.0 $buf_route_y 1.5 [expr {$buf_route_y + 0.3}]
foreach {x name} [list $inner lsb_p $outer vlsb] {
    li_m2 $x [expr {$nmos_y + 0.21}]
    rect m2 [expr {$x - 0.145}] [expr {$nmos_y + 0.21}] [expr {$x + 0.145}] $north_edge
    pin $name m2 [expr {$x - 0.145}] [expr {$north_edge - 0.5}] [expr {$x + 0.145}] $north_edge
}
set side 1

# RAILS, TAPS AND WELL
set rail_half 3.6
rect m1 -$rail_half $vss_rail_y $rail_half [expr {$vss_rail_y + 0.5}]
tap p -3.4 -0.8 [expr {$vss_rail_y + 0.25}]
tap p 0.8 3.4 [expr {$vss_rail_y + 0.25}]
pin vss m1 -$rail_half $vss_rail_y [expr {0.5 - $rail_half}] [expr {$vss_rail_y + 0.5}]
rect m1 -$rail_half $vdd_rail_y $rail_half [expr {$vdd_rail_y + 0.5}]
tap n -3.4 3.4 [expr {$vdd_rail_y + 0.25}]
pin vdd m1 -$rail_half $vdd_rail_y [expr {0.5 - $rail_half}] [expr {$vdd_rail_y + 0.5}]
rect nwell -$rail_half [expr {$pmos_y - 0.5}] $rail_half [expr {$vdd_rail_y + 0.9}]

file mkdir build/gds build/lef
gds write build/gds/top_switch.gds
lef write build/lef/top_switch.lef -hide
quit -noprompt
