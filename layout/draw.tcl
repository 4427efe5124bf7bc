# Coordinates are in um and are rounded onto the kit's 5 nm grid.
proc draw_um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc draw_box {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [draw_um $x0] [draw_um $y0] [draw_um $x1] [draw_um $y1]
}

proc draw_paint {layer x0 y0 x1 y1} {
    draw_box $x0 $y0 $x1 $y1
    paint $layer
}

# Via arrays fill the rectangle. The metal on either side is grown by
# 0.06 um so that every cut keeps its end enclosure.
proc draw_via {via lower upper x0 y0 x1 y1} {
    draw_paint $lower [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    draw_paint $upper [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    draw_paint $via $x0 $y0 $x1 $y1
}

# Without an index the port takes the next free one.
proc draw_port {name layer x0 y0 x1 y1 {index ""}} {
    draw_box $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make {*}$index
    select clear
}

# Rectangle of a subcell's port label, in the edit cell's coordinates
proc draw_pin {instance name} {
    if {[goto $instance/$name] eq ""} {
        error "$instance has no label $name"
    }
    return [box values]
}

proc draw_centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Places a subcell with its lower-left corner at (x, y) and returns its
# bounding box.
proc draw_place {cell instance x y} {
    draw_box $x $y $x $y
    getcell $cell
    identify $instance
    select cell $instance
    set bbox [box values]
    select clear
    return $bbox
}

# A kit device with its lower-left corner at (x, y). Returns the stripe
# geometry read from the generator's labels.
proc draw_device {name type x y w l nf args} {
    draw_box $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$args
    if {$nf == 1} {
        set labels {D S}
    } else {
        set labels {D0 S1}
    }
    lassign [draw_pin $name [lindex $labels 0]] first centre
    set pitch [expr {[lindex [draw_pin $name [lindex $labels 1]] 0] - $first}]
    lassign [draw_pin $name G] gate_x gate_y
    return [dict create first $first pitch $pitch \
        bottom [expr {$centre - $w / 2.0}] top [expr {$centre + $w / 2.0}] \
        gate_x $gate_x gate_y $gate_y]
}
