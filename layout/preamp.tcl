# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl
# Writes build/gds/preamp.gds and build/lef/preamp.lef.

# DEVICE SIZES
# Each device is drawn as fingers of one width, which LVS merges into the schematic's total width.
set pair_finger_w 5.0       ;# 16 fingers a side: 80 um
set pair_l 0.18
set diode_finger_w 1.0      ;# 4 fingers a side: 4 um
set cross_finger_w 0.75     ;# 4 fingers a side: 3 um
set load_l 1.0
set tail_finger_w 4.0       ;# 20 fingers of tail, 2 of reference
set tail_l 1.0
set couple_w 15.6
set couple_l 15.6
set resistor_segment 22.0   ;# five in series: 110 um
set resistor_w 0.35

# PITCHES
set strip 0.36              ;# diffusion between gates, contact plus spacing to both gates
set track 0.7               ;# metal2 bus pitch in a channel
set riser_w 0.5
set plate_margin 0.14       ;# capm.3

# DRAWING
source layout/draw.tcl
proc place {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

# In row coordinates u runs along the row from the left edge of its diffusion, and v runs from the
# gate-side edge of the diffusion toward the contacts. A flipped row has its gates above and its
# buses below.
proc lrect {layer u1 v1 u2 v2} {
    global row_x row_y row_flip
    set s [expr {$row_flip ? -1 : 1}]
    rect $layer [expr {$row_x + $u1}] [expr {$row_y + $s * $v1}] [expr {$row_x + $u2}] [expr {$row_y + $s * $v2}]
}
proc row_to_y {v} {
    global row_y row_flip
    return [expr {$row_flip ? $row_y - $v : $row_y + $v}]
}

# Every bus is kept as {net y x side} and drawn on metal2 once all rows are placed. A bus with a side
# (-1 or 1) joins only buses and risers on that side of the centre line.
set buses {}
set side ""
proc bus_at {net u v} {
    global buses row_x side
    lappend buses [list $net [row_to_y $v] [expr {$row_x + $u}] $side]
}

# A contacted column on a strip of diffusion or tap, metal1 running out to its bus.
proc column {contact u v1 v2 bus_v net} {
    lrect $contact [expr {$u - 0.085}] $v1 [expr {$u + 0.085}] $v2
    lrect li [expr {$u - 0.085}] [expr {$v1 - 0.08}] [expr {$u + 0.085}] [expr {$v2 + 0.08}]
    lrect mcon [expr {$u - 0.085}] $v1 [expr {$u + 0.085}] $v2
    lrect metal1 [expr {$u - 0.13}] [expr {$v1 - 0.06}] [expr {$u + 0.13}] [expr {$bus_v + 0.16}]
    lrect via1 [expr {$u - 0.13}] [expr {$bus_v - 0.16}] [expr {$u + 0.13}] [expr {$bus_v + 0.16}]
    bus_at $net $u $bus_v
}

# A row of fingers in one diffusion. strips holds the n+1 diffusion nets, gates the n gate nets.
# Neighbouring gates of one net share a poly bar and one contact. A bar that spans a strip of its own
# net (a diode or a dummy) is tied to that strip in li and needs no bus.
# base is the v where the strip channel starts, so that rows of several widths share tracks.
proc devices {kind cx y w l flip strips gates strip_tracks gate_tracks {tap ""} {base ""}} {
    global row_x row_y row_flip strip track
    if {$base eq ""} { set base $w }
    set n [llength $gates]
    set pitch [expr {$l + $strip}]
    set width [expr {($n + 1) * $strip + $n * $l}]
    set row_x [expr {$cx - $width / 2.0}]
    set row_y $y
    set row_flip $flip
    if {$kind eq "p"} {
        set diffusion pdiff; set contact pdc; set tap_layer nsd; set tap_contact nsc
    } else {
        set diffusion ndiff; set contact ndc; set tap_layer psd; set tap_contact psc
    }
    lrect $diffusion 0 0 $width $w

    # STRIPS
    for {set k 0} {$k <= $n} {incr k} {
        set net [lindex $strips $k]
        set u($k) [expr {$strip / 2.0 + $k * $pitch}]
        set t [lsearch -exact $strip_tracks $net]
        if {$t < 0} { error "no strip track for $net" }
        column $contact $u($k) 0.06 [expr {$w - 0.06}] [expr {$base + 0.55 + $t * $track}] $net
    }

    # GATES
    for {set j 0} {$j < $n} {incr j} {
        set left [expr {$strip + $j * $pitch}]
        lrect poly $left -0.35 [expr {$left + $l}] [expr {$w + 0.13}]
    }
    set j 0
    while {$j < $n} {
        set net [lindex $gates $j]
        set last $j
        while {$last + 1 < $n && [lindex $gates [expr {$last + 1}]] eq $net} { incr last }
        set left [expr {$strip + $j * $pitch}]
        set right [expr {$strip + $last * $pitch + $l}]
        set middle [expr {($left + $right) / 2.0}]
        if {$right - $left < 0.33} {
            set left [expr {$middle - 0.165}]
            set right [expr {$middle + 0.165}]
        }
        lrect poly $left -0.62 $right -0.35
        set tie ""
        for {set k [expr {$j + 1}]} {$k <= $last} {incr k} {
            if {[lindex $strips $k] ne $net} { continue }
            if {$tie eq "" || abs($u($k) - $middle) < abs($u($tie) - $middle)} { set tie $k }
        }
        if {$tie ne ""} { set middle $u($tie) }
        lrect pc [expr {$middle - 0.085}] -0.57 [expr {$middle + 0.085}] -0.40
        lrect li [expr {$middle - 0.085}] -0.65 [expr {$middle + 0.085}] -0.32
        if {$tie ne ""} {
            lrect li [expr {$middle - 0.085}] -0.65 [expr {$middle + 0.085}] 0
        } else {
            set t [lsearch -exact $gate_tracks $net]
            if {$t < 0} { error "no gate track for $net" }
            set bus_v [expr {-1.2 - $t * $track}]
            lrect mcon [expr {$middle - 0.085}] -0.57 [expr {$middle + 0.085}] -0.40
            lrect metal1 [expr {$middle - 0.13}] [expr {$bus_v - 0.16}] [expr {$middle + 0.13}] -0.34
            lrect via1 [expr {$middle - 0.13}] [expr {$bus_v - 0.16}] [expr {$middle + 0.13}] [expr {$bus_v + 0.16}]
            bus_at $net $middle $bus_v
        }
        set j [expr {$last + 1}]
    }

    # TAPS AND WELL
    set low 0
    set high $width
    if {$tap ne ""} {
        set t [lsearch -exact $strip_tracks $tap]
        foreach start [list -0.71 [expr {$width + 0.3}]] {
            lrect $tap_layer $start 0 [expr {$start + 0.41}] $w
            column $tap_contact [expr {$start + 0.205}] 0.12 [expr {$w - 0.12}] [expr {$base + 0.55 + $t * $track}] $tap
        }
        set low -0.71
        set high [expr {$width + 0.71}]
    }
    if {$kind eq "p"} { lrect nwell [expr {$low - 0.18}] -0.18 [expr {$high + 0.18}] [expr {$w + 0.18}] }
    return [list [expr {$row_x + $low}] [expr {$row_x + $high}]]
}

# Strip and gate nets of a row of two-finger units. Each unit is {drain gate} between shared sources.
proc unit_row {source list} {
    set strips [list $source]
    set gates {}
    foreach unit $list {
        lassign $unit drain gate
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    return [list $strips $gates]
}

# A MIM of w by l centred at x, y, with its metal3 plate, capm, the contact up and metal4 over it.
proc mim {x y w l} {
    global plate_margin
    set m $plate_margin
    rect metal3 [expr {$x - $w/2 - $m}] [expr {$y - $l/2 - $m}] [expr {$x + $w/2 + $m}] [expr {$y + $l/2 + $m}]
    rect mimcap [expr {$x - $w/2}] [expr {$y - $l/2}] [expr {$x + $w/2}] [expr {$y + $l/2}]
    rect mimcc [expr {$x - $w/2 + 0.5}] [expr {$y - $l/2 + 0.5}] [expr {$x + $w/2 - 0.5}] [expr {$y + $l/2 - 0.5}]
    rect metal4 [expr {$x - $w/2}] [expr {$y - $l/2}] [expr {$x + $w/2}] [expr {$y + $l/2}]
}

# Straight high-resistance poly segments stacked bottom up, joined end to end in li. Magic adds
# 0.16 um of the contacts to each segment's length, so the drawn body is that much shorter.
proc resistor {x y count segment} {
    global resistor_w
    set body [expr {$segment - 0.16}]
    set head 2.16
    set pitch 1.2
    for {set k 0} {$k < $count} {incr k} {
        set y1 [expr {$y + $k * $pitch}]
        set y2 [expr {$y1 + $resistor_w}]
        rect xpc $x $y1 [expr {$x + $head}] $y2
        rect xhrpoly [expr {$x + $head}] $y1 [expr {$x + $head + $body}] $y2
        rect xpc [expr {$x + $head + $body}] $y1 [expr {$x + 2 * $head + $body}] $y2
        if {$k > 0} {
            set end [expr {$k % 2 ? $x + $head + $body : $x}]
            rect li $end [expr {$y1 - $pitch}] [expr {$end + $head}] $y2
        }
    }
    set far [expr {$x + 2 * $head + $body}]
    set top [expr {$y + ($count - 1) * $pitch}]
    return [list $x $far $top]
}

# A resistor end taken up to metal3 at x, y.
proc terminal {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# TOP CELL
# Ports are numbered in the schematic's order.
set ports {in_p in_n out_p out_n vbias reset vdd vss sleep}

drc off
units internal
snap internal
load preamp -silent

# COUPLING CAPACITORS
# Each sits in a slot of the full size, so a smaller capacitor keeps its centre and routing.
set slot_x [expr {1.5 + $plate_margin + 7.8}]
set mim_y [expr {1.0 + 7.8}]
set plate_top [expr {$mim_y + $couple_l / 2 + $plate_margin}]
set plate_edge [expr {$slot_x + $couple_w / 2 + $plate_margin}]
foreach {sign input} {-1 in_p 1 in_n} {
    set x [expr {$sign * $slot_x}]
    mim $x $mim_y $couple_w $couple_l
    rect metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$mim_y - $couple_l / 2 + 0.5}]
    pin $input metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.5
}

# INPUT PAIR
# Common centroid in one row. A is xpair_p (gate_p, drain out_n) and B is xpair_n (gate_n, drain out_p).
set pair_y 21.6
set A {out_n gate_p}
set B {out_p gate_n}
set D {tail tail}
lassign [unit_row tail [list $D $A $B $B $A $A $B $B $A $A $B $B $A $A $B $B $A $D]] strips gates
devices p 0 $pair_y $pair_finger_w $pair_l 0 $strips $gates {tail out_n out_p} {gate_n gate_p} tail

# GATE RESET
# Each switch sits beside the outer edge of its capacitor and drops its drain straight onto the
# metal3 plate, so neither gate bus comes near the hold line.
set hold_x 19.5
set hold_y 12.0
set hold_drain_bus [expr {$hold_y + 0.42 + 0.55}]
foreach side {-1 1} strips {{gate_p vbias} {vbias gate_n}} gate {gate_p gate_n} {
    devices n [expr {$side * $hold_x}] $hold_y 0.42 0.15 0 $strips {hold} [list $gate vbias vss] {hold} vss
}
set side ""

# LOADS
# Diodes in one row and cross-coupled devices in the next, each row A B B A between dummies.
set diode_y 32.3
lassign [unit_row vss {{vss vss} {out_p out_p} {out_n out_n} {out_n out_n} {out_p out_p} {vss vss}}] strips gates
devices n 0 $diode_y $diode_finger_w $load_l 1 $strips $gates {vss out_p out_n} {} vss 1.0
set cross_y 35.3
lassign [unit_row vss {{vss vss} {out_n out_p} {out_p out_n} {out_p out_n} {out_n out_p} {vss vss}}] strips gates
devices n 0 $cross_y $cross_finger_w $load_l 0 $strips $gates {vss out_p out_n} {out_n out_p} vss 1.0

# TAIL
# The reference unit sits in the middle of the tail's ten.
set tail_y 39.0
set T {tail bias}
set R {bias bias}
set E {vdd vdd}
lassign [unit_row vdd [list $E $T $T $T $T $T $R $T $T $T $T $T $E]] strips gates
lassign [devices p 0 $tail_y $tail_finger_w $tail_l 0 $strips $gates {vdd tail bias} {} vdd] left right

# The end taps leave the middle of the row more than 15 um from a tap (LU.3). A tap strip runs
# under the gate bars instead, tied to vdd through the two dummies' gate contacts.
set tap_y [expr {$tail_y - 1.05}]
rect nsd [expr {$left + 0.71}] [expr {$tap_y - 0.2}] [expr {$right - 0.71}] [expr {$tap_y + 0.2}]
rect nsc [expr {$left + 0.9}] [expr {$tap_y - 0.085}] [expr {$right - 0.9}] [expr {$tap_y + 0.085}]
rect li [expr {$left + 0.82}] [expr {$tap_y - 0.085}] [expr {$right - 0.82}] [expr {$tap_y + 0.085}]
rect nwell [expr {$left - 0.18}] [expr {$tap_y - 0.38}] [expr {$right + 0.18}] $tail_y
set dummy_x [expr {($left + 0.71) + $strip + $tail_l + $strip / 2}]
foreach x [list $dummy_x [expr {-$dummy_x}]] {
    rect li [expr {$x - 0.085}] $tap_y [expr {$x + 0.085}] [expr {$tail_y - 0.3}]
}

# SLEEP, PARK AND RESET BUFFER
set misc_p_y 49.1
set misc_n_y 57.5
set p_tracks {vdd bias awake reset_n hold}
set n_tracks {vss reference_foot awake reset_n hold}
set g_tracks {awake sleep reset reset_n}
set columns {-12 -6 0 6}
set edges {}
foreach x $columns strips {{bias vdd} {awake vdd} {reset_n vdd} {hold vdd}} gate {awake sleep reset reset_n} l {0.15 0.5 0.15 0.15} w {0.42 0.84 0.84 0.84} {
    lappend edges {*}[devices p $x $misc_p_y $w $l 0 $strips [list $gate] $p_tracks $g_tracks vdd 0.84]
}
set low [tcl::mathfunc::min {*}$edges]
set high [tcl::mathfunc::max {*}$edges]
rect nwell [expr {$low - 0.18}] [expr {$misc_p_y - 0.18}] [expr {$high + 0.18}] [expr {$misc_p_y + 1.02}]
devices n -12 $misc_n_y 2.0 0.15 0 {vss reference_foot vss reference_foot vss} {awake awake awake awake} $n_tracks $g_tracks vss 2.0
foreach x [lrange $columns 1 end] strips {{awake vss} {reset_n vss} {hold vss}} gate {sleep reset reset_n} {
    devices n $x $misc_n_y 0.42 0.15 0 $strips [list $gate] $n_tracks $g_tracks vss 2.0
}

# REFERENCE RESISTOR
set resistor_y 64.0
set length [expr {$resistor_segment + 2 * 2.16}]
lassign [resistor [expr {-$length / 2}] $resistor_y 5 $resistor_segment] near far resistor_top
set bias_x [expr {$near + 1.08}]
set foot_x [expr {$far - 1.08}]
terminal $bias_x [expr {$resistor_y + $resistor_w / 2}]
terminal $foot_x [expr {$resistor_top + $resistor_w / 2}]
set top_edge [expr {$resistor_top + 2.0}]

# RISERS
# Metal3 verticals that join a net's buses, each given as {net x low high ends}. A bus of the net
# whose y lies between low and high is drawn out to the riser and dropped onto it, and the riser
# also reaches every y in ends (a capacitor plate, a resistor end or a pin). The gate, output, vss
# and hold risers of the two sides are mirror images.
set gate_p_bus [expr {$pair_y - 1.2 - $track}]
set gate_n_bus [expr {$pair_y - 1.2}]
set resistor_bias_y [expr {$resistor_y + $resistor_w / 2}]
set resistor_foot_y [expr {$resistor_top + $resistor_w / 2}]
set misc_low [expr {$misc_p_y - 4}]
set risers [list \
    [list gate_p [expr {-$slot_x}] $gate_p_bus $gate_p_bus [expr {$plate_top - 1.0}]] \
    [list gate_n $slot_x $gate_n_bus $gate_n_bus [expr {$plate_top - 1.0}]] \
    [list gate_p [expr {-$plate_edge - 0.22}] $hold_drain_bus $hold_drain_bus [expr {$hold_drain_bus - 0.5}]] \
    [list gate_n [expr {$plate_edge + 0.22}] $hold_drain_bus $hold_drain_bus [expr {$hold_drain_bus - 0.5}]] \
    [list tail 0 $pair_y [expr {$tail_y + 6}] {}] \
    [list out_p -21.5 $pair_y $top_edge $top_edge] \
    [list out_n 21.5 $pair_y $top_edge $top_edge] \
    [list vss -22.5 $hold_y $top_edge $top_edge] \
    [list vss 22.5 $hold_y $top_edge {}] \
    [list hold -23.5 [expr {$hold_y - 2}] $resistor_y {}] \
    [list hold 23.5 [expr {$hold_y - 2}] $resistor_y {}] \
    [list vbias -24.5 0 $top_edge $top_edge] \
    [list vbias 24.5 0 [expr {$hold_y + 2}] {}] \
    [list vdd 16 $tail_y $top_edge $top_edge] \
    [list bias $bias_x $tail_y $resistor_y $resistor_bias_y] \
    [list reference_foot $foot_x $misc_n_y $resistor_y $resistor_foot_y] \
    [list awake 9 $misc_low $resistor_y {}] \
    [list reset_n 10 $misc_low $resistor_y {}] \
    [list sleep 17 $misc_low $top_edge $top_edge] \
    [list reset 18 $misc_low $top_edge $top_edge]]

# The two switches' vbias buses are joined along the bottom edge, clear of both plates.
lappend buses {vbias 0.4 -24.5 ""} {vbias 0.4 24.5 ""}

# BUSES
# Buses of one net at one height become one span, reaching every riser of the net that covers it.
set spans [dict create]
foreach entry $buses {
    lassign $entry net y x side
    set key [list $net [on_grid $y] $side]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
set reach {}
dict for {key range} $spans {
    lassign $key net y side
    lassign $range low high
    foreach entry $risers {
        lassign $entry name x bottom top
        if {$name ne $net || $y < $bottom - 0.01 || $y > $top + 0.01} { continue }
        if {$side ne "" && $side * $x < 0} { continue }
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        rect via2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
        lappend reach [list $name $x $y]
    }
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}
foreach entry $risers {
    lassign $entry name x bottom top ends
    set ys $ends
    foreach hit $reach {
        lassign $hit net hx hy
        if {$net eq $name && $hx == $x} { lappend ys $hy }
    }
    if {[llength $ys] < 2} { error "riser $name at $x joins nothing" }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - $riser_w / 2}] [expr {$low - 0.25}] [expr {$x + $riser_w / 2}] [expr {$high + 0.25}]
}

# PORTS AND PROBED NETS
foreach {name x} {out_p -21.5 out_n 21.5 vss -22.5 vbias -24.5 vdd 16 sleep 17 reset 18} {
    pin $name metal3 [expr {$x - $riser_w / 2}] [expr {$top_edge - 0.25}] [expr {$x + $riser_w / 2}] [expr {$top_edge + 0.25}]
}
tag gate_p metal3 [expr {-$slot_x - 0.25}] [expr {$gate_p_bus - 0.2}] [expr {-$slot_x + 0.25}] [expr {$gate_p_bus + 0.2}]
tag gate_n metal3 [expr {$slot_x - 0.25}] [expr {$gate_n_bus - 0.2}] [expr {$slot_x + 0.25}] [expr {$gate_n_bus + 0.2}]
tag tail metal3 -0.25 [expr {$tail_y - 0.5}] 0.25 $tail_y
tag bias metal3 [expr {$bias_x - 0.25}] [expr {$resistor_bias_y - 0.25}] [expr {$bias_x + 0.25}] [expr {$resistor_bias_y + 0.25}]

file mkdir build/gds build/lef
gds write build/gds/preamp.gds
lef write build/lef/preamp.lef -hide
quit -noprompt
