# Sourced by every layout script, each of which defines its own place {x1 y1 x2 y2}: the transform
# from its coordinates, in um, onto Magic's box.

proc on_grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A port, numbered in the schematic's order of the script's ports list
proc pin {name layer x1 y1 x2 y2} {
    global ports
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# A label that keeps an inner net's name in the extraction
proc tag {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
}
