set core_layout [file dirname [file normalize [info script]]]
source [file join $core_layout draw.tcl]
source [file join $core_layout comparator.tcl]
source [file join $core_layout switch.tcl]

# DRAWING HELPERS
# Metal2 pad up to Metal4, centred on x, y
proc core_stack {x y half} {
    set x0 [expr {$x - $half}]
    set y0 [expr {$y - $half}]
    set x1 [expr {$x + $half}]
    set y1 [expr {$y + $half}]
    draw_via via2 m2 m3 $x0 $y0 $x1 $y1
    draw_via via3 m3 m4 $x0 $y0 $x1 $y1
}

# CELL
proc krait_core_draw {} {
    krait_comparator_draw
    krait_switch_draw
    units microns

    load krait_core -silent
    select top cell
    edit
    box 0 0 0 0

    # PLACEMENT
    # The comparators sit side by side in one orientation, on the switch's
    # VSS line, with the routing channel above them.
    set gap 2.0
    set switch_box [draw_place krait_switch XSW 0 0]
    set switch_width [lindex $switch_box 2]
    set switch_height [lindex $switch_box 3]
    set hi_box [draw_place krait_comparator XHI [expr {$switch_width + $gap}] 0]
    set comparator_width [expr {[lindex $hi_box 2] - [lindex $hi_box 0]}]
    set comparator_height [lindex $hi_box 3]
    set lo_x [expr {[lindex $hi_box 2] + $gap}]
    draw_place krait_comparator XLO $lo_x 0

    set width [expr {$lo_x + $comparator_width}]
    set height [expr {max($switch_height, $comparator_height + 6.0)}]

    # CHANNEL
    set vdd_bottom [expr {$height - 1.6}]
    set cx_top [expr {$height - 2.0}]
    set cx_bottom [expr {$height - 3.8}]
    set ibn_top [expr {$height - 4.2}]
    set ibn_bottom [expr {$height - 4.7}]
    set ibp_top [expr {$height - 5.1}]
    set ibp_bottom [expr {$height - 5.6}]

    # SUPPLIES
    draw_paint m3 0 $vdd_bottom $width $height
    draw_paint m3 0 0 $width 1.5
    # Riser places along each cell's width, clear of its pad risers and of CX
    foreach instance {XSW XHI XLO} fractions {{0.1 0.3} {0.3 0.55 0.8} {0.3 0.55 0.8}} {
        lassign [draw_pin $instance VSS] x0 y0 x1 y1
        draw_via via2 m2 m3 [expr {$x0 + 0.5}] 0.3 [expr {$x1 - 0.5}] [expr {min($y1, 1.5) - 0.3}]

        lassign [draw_pin $instance VDD] x0 y0 x1 y1
        if {$y1 >= $vdd_bottom + 0.6} {
            draw_via via2 m2 m3 [expr {$x0 + 0.5}] [expr {$vdd_bottom + 0.3}] [expr {$x1 - 0.5}] [expr {$y1 - 0.3}]
        } else {
            # Metal4 risers where the rail sits below the strap
            foreach fraction $fractions {
                set x [expr {$x0 + $fraction * ($x1 - $x0)}]
                draw_via via2 m2 m3 [expr {$x - 0.5}] [expr {$y0 + 0.3}] [expr {$x + 0.5}] [expr {$y1 - 0.3}]
                draw_via via3 m3 m4 [expr {$x - 0.5}] [expr {$y0 + 0.3}] [expr {$x + 0.5}] [expr {$y1 - 0.3}]
                draw_paint m4 [expr {$x - 0.56}] [expr {$y0 + 0.24}] [expr {$x + 0.56}] [expr {$height - 0.24}]
                draw_via via3 m3 m4 [expr {$x - 0.5}] [expr {$vdd_bottom + 0.3}] [expr {$x + 0.5}] [expr {$height - 0.3}]
            }
        }
    }
    draw_port VDD m3 0 $vdd_bottom $width $height 1
    draw_port VSS m3 0 0 $width 1.5 2

    # CX
    # A wide riser from the switch's pad goes down to the port, where the
    # capacitor's precharge current enters, and up to the strap past both
    # comparators' INP.
    lassign [draw_pin XSW CX] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    draw_via via2 m2 m3 [expr {$cx - 1.5}] [expr {$y0 + 0.3}] [expr {$cx + 1.5}] [expr {$y1 - 0.3}]
    draw_via via3 m3 m4 [expr {$cx - 1.5}] [expr {$y0 + 0.3}] [expr {$cx + 1.5}] [expr {$y1 - 0.3}]
    draw_paint m4 [expr {$cx - 1.56}] 0 [expr {$cx + 1.56}] $cx_top
    draw_via via3 m3 m4 [expr {$cx - 1.5}] [expr {$cx_bottom + 0.2}] [expr {$cx + 1.5}] [expr {$cx_top - 0.2}]
    set lo_inp [lindex [draw_centre [draw_pin XLO INP]] 0]
    draw_paint m3 [expr {$cx - 1.56}] $cx_bottom [expr {$lo_inp + 0.6}] $cx_top
    draw_port CX m4 [expr {$cx - 1.56}] 0 [expr {$cx + 1.56}] 0.5 8

    # COMPARATOR PADS
    # The same risers on both comparators
    foreach instance {XHI XLO} threshold {VH VL} threshold_index {11 12} output {HI LO} output_index {15 16} {
        foreach pin {INP INM IBN IBP OUT} {
            lassign [draw_pin $instance $pin] x0 y0 x1 y1
            lassign [draw_centre [list $x0 $y0 $x1 $y1]] x y
            core_stack $x $y 0.3
            switch $pin {
                INP {set top $cx_top; set track [list $cx_bottom $cx_top]}
                IBN {set top $ibn_top; set track [list $ibn_bottom $ibn_top]}
                IBP {set top $ibp_top; set track [list $ibp_bottom $ibp_top]}
                default {set top $height; set track {}}
            }
            draw_paint m4 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] $top
            if {$track ne ""} {
                lassign $track bottom top
                draw_via via3 m3 m4 [expr {$x - 0.3}] [expr {$bottom + 0.1}] [expr {$x + 0.3}] [expr {$top - 0.1}]
            }
            if {$pin eq "INM"} {
                draw_port $threshold m4 [expr {$x - 0.36}] [expr {$height - 0.5}] [expr {$x + 0.36}] $height $threshold_index
            }
            if {$pin eq "OUT"} {
                draw_port $output m4 [expr {$x - 0.36}] [expr {$height - 0.5}] [expr {$x + 0.36}] $height $output_index
            }
        }
    }

    # Bias lines from the HI comparator's pads to the right edge
    set ibn_x [lindex [draw_centre [draw_pin XHI IBN]] 0]
    set ibp_x [lindex [draw_centre [draw_pin XHI IBP]] 0]
    draw_paint m3 [expr {$ibn_x - 0.42}] $ibn_bottom $width $ibn_top
    draw_paint m3 [expr {$ibp_x - 0.42}] $ibp_bottom $width $ibp_top
    draw_port IBN m3 [expr {$width - 0.5}] $ibn_bottom $width $ibn_top 13
    draw_port IBP m3 [expr {$width - 0.5}] $ibp_bottom $width $ibp_top 14

    # SWITCH PADS
    # RSNS and RREF drop on Metal4 to the bottom edge as mirror images about
    # CX. SEL_S faces the left edge, EN, PRE, SEL_R, DLY0 and DLY1 the top.
    foreach pin {RSNS RREF} index {9 10} {
        lassign [draw_pin XSW $pin] x0 y0 x1 y1
        draw_via via2 m2 m3 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
        draw_via via3 m3 m4 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
        draw_paint m4 $x0 0 $x1 [expr {$y1 - 0.24}]
        draw_port $pin m4 $x0 0 $x1 0.5 $index
    }
    lassign [draw_centre [draw_pin XSW PRE]] x y
    core_stack $x $y 0.3
    draw_paint m4 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] $height
    draw_port PRE m4 [expr {$x - 0.36}] [expr {$height - 0.5}] [expr {$x + 0.36}] $height 3
    foreach pin {SEL_S SEL_R DLY0 DLY1 EN} layer {m3 m4 m4 m4 m4} index {4 5 6 7 17} {
        draw_port $pin $layer {*}[draw_pin XSW $pin] $index
    }

    # EN
    # A Metal5 line over the VDD strap takes the switch's EN strip to a
    # Metal4 riser from each comparator's pad. The release cell's Metal5 lies
    # near the bottom edge, well clear of it.
    set en_bottom [expr {$height - 1.2}]
    set en_top [expr {$height - 0.6}]
    lassign [draw_pin XSW EN] x0 y0 x1 y1
    set en_x [expr {($x0 + $x1) / 2.0}]
    draw_via via4 m4 m5 [expr {$en_x - 0.1}] [expr {$en_bottom + 0.1}] [expr {$en_x + 0.1}] [expr {$en_top - 0.1}]
    foreach instance {XHI XLO} {
        lassign [draw_centre [draw_pin $instance EN]] x y
        core_stack $x $y 0.3
        draw_paint m4 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] $en_top
        draw_via via4 m4 m5 [expr {$x - 0.3}] [expr {$en_bottom + 0.1}] [expr {$x + 0.3}] [expr {$en_top - 0.1}]
    }
    set lo_en [lindex [draw_centre [draw_pin XLO EN]] 0]
    draw_paint m5 $x0 $en_bottom [expr {$lo_en + 0.36}] $en_top

    select top cell
}

if {[catch {
    krait_core_draw
    writeall force
    gds write krait_core.gds
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
