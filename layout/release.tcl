source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# Each delay stage is its resistor with its inverter on the right and its
# MIM above both, so the RC node stays short. The tap selection, the gating
# and the NOR follow the eighth stage.
set release_height 18.2
set release_ntop 5.6        ;# top of every NMOS channel
set release_pbottom 8.6     ;# bottom of every PMOS channel
set release_gate 7.1        ;# common gate inputs between the rows
set release_stage_x 2.4     ;# left edge of the first resistor
set release_stage_pitch 4.8
set release_inverter_x 2.1  ;# from a resistor's left edge to its inverter's first stripe
set release_resistor_y 2.6  ;# bottom of every resistor
set release_mim_y 2.4       ;# bottom of every MIM plate
set release_logic_pitch 2.3

# Horizontal Metal3 tracks, lower band and upper band
set release_tracks {
    L0 2.5 L1 3.1 L2 3.7 L3 4.3 L4 4.9 L5 5.5 L6 6.1 L7 6.7
    U0 9.2 U1 9.8 U2 10.4 U3 11.0 U4 11.6 U5 12.2 U6 12.8 U7 13.4 U8 14.0 U9 14.6
}

# DRAWING HELPERS
proc release_via1 {x y} {
    draw_via via1 m1 m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc release_via2 {x y} {
    draw_via via2 m2 m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc release_via3 {x y} {
    draw_via via3 m3 m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc release_tie {diffusion contact x0 y0 x1 y1} {
    draw_paint $diffusion $x0 $y0 $x1 $y1
    draw_paint $contact [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    draw_paint m1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}


proc release_stripe {geometry index} {
    return [expr {[dict get $geometry first] + $index * [dict get $geometry pitch]}]
}

# ROUTING
# Every net reaches its Metal3 track through Metal2 verticals. A pin is a
# Metal2 span at x, or a Metal3 point (a via from Metal4). Spans of other
# nets that come too close are refused before anything is routed.
set release_pins {}
set release_net_track [dict create]
set release_local {}

proc release_pin {net x y0 y1 {layer m2}} {
    global release_pins
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    lappend release_pins [list $net $x $y0 $y1 $layer]
}

proc release_track {net name} {
    global release_net_track
    dict lappend release_net_track $net $name
}

proc release_route {} {
    global release_pins release_net_track release_tracks release_local

    # A Metal2 pin joins every track of its net that it spans, or else the
    # nearest one.
    set joins {}
    foreach pin $release_pins {
        lassign $pin net x y0 y1 layer
        if {$net in $release_local} continue
        if {![dict exists $release_net_track $net]} {
            error "net $net has no track"
        }
        set inside {}
        set best ""
        foreach name [dict get $release_net_track $net] {
            set y [dict get $release_tracks $name]
            if {$layer eq "m2" && $y >= $y0 && $y <= $y1} {
                lappend inside $name
            }
            set distance [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0)}]
            if {$best eq "" || $distance < $best_distance} {
                set best $name
                set best_distance $distance
            }
        }
        if {![llength $inside]} {
            set inside [list $best]
        }
        foreach name $inside {
            lappend joins [list $net $x $y0 $y1 $layer $name]
        }
    }

    # Clearance between the Metal2 spans of different nets. A span from a
    # stripe is 0.26 um wide and one from a via 0.32 um, like the via pads.
    set spans {}
    set reach [dict create]
    foreach join $joins {
        lassign $join net x y0 y1 layer name
        set y [dict get $release_tracks $name]
        dict lappend reach $net,$name $x
        if {$layer eq "m2"} {
            lappend spans [list $net $x [expr {min($y0, $y)}] [expr {max($y1, $y)}] [expr {$y0 == $y1}]]
        }
    }
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] net_a x_a low_a high_a via_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $spans $j] net_b x_b low_b high_b via_b
            if {$net_a eq $net_b} continue
            set clearance [expr {$via_a || $via_b ? 0.53 : 0.5}]
            if {abs($x_a - $x_b) < $clearance && $low_a < $high_b + 0.4 && $low_b < $high_a + 0.4} {
                error "Metal2 of $net_a at $x_a and $net_b at $x_b overlap"
            }
        }
    }

    # Tracks of different nets on one row must not meet.
    set rows {}
    dict for {key xs} $reach {
        lassign [split $key ,] net name
        lappend rows [list $name $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach a $rows {
        foreach b $rows {
            lassign $a name_a net_a lo_a hi_a
            lassign $b name_b net_b lo_b hi_b
            if {$name_a eq $name_b && $net_a ne $net_b && $lo_a < $hi_b + 0.6 && $lo_b < $hi_a + 0.6} {
                error "track $name_a holds $net_a and $net_b"
            }
        }
    }

    # Draw
    foreach span $spans {
        lassign $span net x low high via
        set half [expr {$via ? 0.16 : 0.13}]
        draw_paint m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
    foreach join $joins {
        lassign $join net x y0 y1 layer name
        if {$layer eq "m2"} {
            release_via2 $x [dict get $release_tracks $name]
        }
    }
    foreach row $rows {
        lassign $row name net lo hi
        set y [dict get $release_tracks $name]
        draw_paint m3 [expr {$lo - 0.16}] [expr {$y - 0.15}] [expr {$hi + 0.16}] [expr {$y + 0.15}]
    }
}

# DEVICE COLUMNS
# An NMOS under a PMOS at stripe x. Each stripe is given a net, or vss or
# vdd for the rails. The same net on both stripes of a column is one
# Metal2 riser. A common gate takes its input on the gate row, left of the
# column. A split gate takes the NMOS gate on the left and the PMOS gate on
# the right.
proc release_column {x nname nw nnf pname pw pnf nets gates} {
    global release_ntop release_pbottom release_gate release_height

    set n [draw_device $nname sg13_lv_nmos [expr {$x - 0.15}] \
        [expr {$release_ntop - $nw - 0.18}] $nw 0.13 $nnf topc 1 botc 0]
    set p [draw_device $pname sg13_lv_pmos [expr {$x - 0.46}] \
        [expr {$release_pbottom - 0.37}] $pw 0.13 $pnf topc 0 botc 1]
    lassign $nets nnets pnets

    set left_m2 0
    for {set k 0} {$k <= $nnf} {incr k} {
        set nnet [lindex $nnets [expr {min($k, [llength $nnets] - 1)}]]
        set pnet [lindex $pnets [expr {min($k, [llength $pnets] - 1)}]]
        set xn [release_stripe $n $k]
        set nlow [expr {[dict get $n bottom] + 0.15}]
        set nhigh [expr {[dict get $n top] - 0.15}]
        set plow [expr {[dict get $p bottom] + 0.15}]
        set phigh [expr {[dict get $p top] - 0.15}]

        if {$nnet eq "vss"} {
            draw_paint m1 [expr {$xn - 0.13}] 0.25 [expr {$xn + 0.13}] [expr {$nlow + 0.05}]
        } else {
            draw_paint via1 [expr {$xn - 0.12}] $nlow [expr {$xn + 0.12}] $nhigh
            if {$k == 0} {set left_m2 1}
        }
        if {$pnet eq "vdd"} {
            draw_paint m1 [expr {$xn - 0.13}] [expr {$phigh - 0.05}] [expr {$xn + 0.13}] [expr {$release_height - 2.1}]
        } else {
            draw_paint via1 [expr {$xn - 0.12}] $plow [expr {$xn + 0.12}] $phigh
            if {$k == 0} {set left_m2 1}
        }
        if {$nnet ne "vss" && $nnet eq $pnet} {
            draw_paint m2 [expr {$xn - 0.13}] [expr {$nlow - 0.05}] [expr {$xn + 0.13}] [expr {$phigh + 0.05}]
            release_pin $nnet $xn $nlow $phigh
        } else {
            if {$nnet ne "vss"} {
                draw_paint m2 [expr {$xn - 0.13}] [expr {$nlow - 0.05}] [expr {$xn + 0.13}] [expr {$nhigh + 0.05}]
                release_pin $nnet $xn $nlow $nhigh
            }
            if {$pnet ne "vdd"} {
                draw_paint m2 [expr {$xn - 0.13}] [expr {$plow - 0.05}] [expr {$xn + 0.13}] [expr {$phigh + 0.05}]
                release_pin $pnet $xn $plow $phigh
            }
        }
    }

    set ngate_x [dict get $n gate_x]
    set ngate_y [dict get $n gate_y]
    set pgate_x [dict get $p gate_x]
    set pgate_y [dict get $p gate_y]
    if {[llength $gates] == 1} {
        set input_x [expr {$left_m2 ? $x - 0.6 : $x - 0.35}]
        draw_paint m1 [expr {$ngate_x - 0.13}] [expr {$ngate_y - 0.08}] [expr {$pgate_x + 0.13}] [expr {$pgate_y + 0.08}]
        draw_paint m1 [expr {$input_x - 0.15}] [expr {$release_gate - 0.15}] [expr {$ngate_x + 0.13}] [expr {$release_gate + 0.15}]
        release_via1 $input_x $release_gate
        release_pin [lindex $gates 0] $input_x $release_gate $release_gate
    } else {
        lassign $gates ngate pgate
        set ny [expr {$release_ntop + 0.8}]
        set py [expr {$release_pbottom - 0.8}]
        set nx [expr {$x - 0.55}]
        set px [expr {$x + 1.05}]
        draw_paint m1 [expr {$ngate_x - 0.13}] [expr {$ngate_y - 0.08}] [expr {$ngate_x + 0.13}] [expr {$ny + 0.15}]
        draw_paint m1 [expr {$nx - 0.15}] [expr {$ny - 0.15}] [expr {$ngate_x + 0.13}] [expr {$ny + 0.15}]
        release_via1 $nx $ny
        release_pin $ngate $nx $ny $ny
        draw_paint m1 [expr {$pgate_x - 0.13}] [expr {$py - 0.15}] [expr {$pgate_x + 0.13}] [expr {$pgate_y + 0.08}]
        draw_paint m1 [expr {$pgate_x - 0.13}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
        release_via1 $px $py
        release_pin $pgate $px $py $py
    }
}

# RESISTOR
# rppd standing at x, from the resistor row up. The lower end joins one net
# and the upper end the other.
proc release_resistor {name x low_net high_net} {
    global release_resistor_y
    draw_box $x $release_resistor_y $x $release_resistor_y
    magic::gencell sg13g2::rppd $name w 0.5 l 12 bar 0 guard 0 vias 0
    lassign [draw_pin $name R2] low_x low_y
    lassign [draw_pin $name R1] high_x high_y
    release_via1 $low_x $low_y
    release_via1 $high_x $high_y
    release_pin $low_net $low_x $low_y $low_y
    release_pin $high_net $high_x $high_y $high_y
}

# MIM
# Top plate to the VSS sheet on TopMetal1, bottom plate through a Metal5
# tab and a Metal4 drop to its net's track.
proc release_mim {name x y drop net} {
    draw_box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w 2 l 2
    set tab_x [expr {$x + $drop}]
    draw_paint m5 [expr {$tab_x - 0.3}] [expr {$y - 0.7}] [expr {$tab_x + 0.3}] [expr {$y + 0.1}]
    draw_via via4 m4 m5 [expr {$tab_x - 0.1}] [expr {$y - 0.5}] [expr {$tab_x + 0.1}] [expr {$y - 0.3}]
    release_pin $net $tab_x [expr {$y - 0.4}] [expr {$y - 0.4}] m4
    return $tab_x
}

# CELL
proc krait_release_draw {} {
    global release_height release_ntop release_pbottom release_tracks
    global release_stage_x release_stage_pitch release_inverter_x release_mim_y
    global release_logic_pitch

    set saved_units [units]
    units microns
    load krait_release -silent
    select top cell
    edit
    box 0 0 0 0

    # DELAY LINE
    # Each RC node stays on its own short piece of L4, each odd output on
    # U0, and each tap runs on a track of its own to the tap selection.
    set drives {selb tap0 odd1 tap1 odd3 tap2 odd5 tap3}
    set outputs {tap0 odd1 tap1 odd3 tap2 odd5 tap3 spare}
    foreach net {line0 line1 line2 line3 line4 line5 line6 line7} {
        release_track $net L4
    }
    foreach net {odd1 odd3 odd5} {
        release_track $net U0
    }
    foreach net {tap0 tap1 tap2 tap3} track {U1 U2 U3 U4} {
        release_track $net $track
    }
    release_track selb U5
    lappend ::release_local spare
    set drops {}
    set wells {}
    for {set k 0} {$k < 8} {incr k} {
        set line line$k
        set resistor_x [expr {$release_stage_x + $k * $release_stage_pitch}]
        set x [expr {$resistor_x + $release_inverter_x}]
        release_resistor XR$k $resistor_x $line [lindex $drives $k]
        set out [lindex $outputs $k]
        release_column $x XI${k}N 3 2 XI${k}P 6 2 [list [list vss $out vss] [list vdd $out vdd]] $line
        lappend wells [expr {$x - 0.6}] [expr {$x + 1.7}]
        lappend drops [release_mim XC$k [expr {$resistor_x - 0.4}] $release_mim_y 1.4 $line] $line
    }
    set mim_right [expr {$release_stage_x + 7 * $release_stage_pitch + 2.8}]
    set mim_top [expr {$release_mim_y + 3.2}]

    # TAP SELECTION
    # tap0 and tap1 pass to low, tap2 and tap3 to high, low or high to tap.
    set x [expr {$release_stage_x + 7 * $release_stage_pitch + $release_inverter_x + 2.7}]
    set logic_x $x
    foreach {name a b ngate pgate} {
        XM0 tap0 low dly0b DLY0
        XM1 tap1 low DLY0 dly0b
        XM2 tap2 high dly0b DLY0
        XM3 tap3 high DLY0 dly0b
        XML low tap dly1b DLY1
        XMH high tap DLY1 dly1b
    } {
        release_column $x ${name}N 1 1 ${name}P 2 1 [list [list $a $b] [list $a $b]] [list $ngate $pgate]
        set x [expr {$x + $release_logic_pitch}]
    }
    release_column $x XD0N 0.5 1 XD0P 1 1 {{vss dly0b} {vdd dly0b}} DLY0
    set x [expr {$x + $release_logic_pitch}]
    release_column $x XD1N 0.5 1 XD1P 1 1 {{vss dly1b} {vdd dly1b}} DLY1
    set x [expr {$x + $release_logic_pitch}]

    # GATING
    foreach side {S R} {
        set s [string tolower $side]
        release_column $x XG${side}N1 1 1 XG${side}P1 1 1 [list [list mid_$s gate_$s] [list vdd gate_$s]] tap
        set x [expr {$x + $release_logic_pitch}]
        release_column $x XG${side}N2 1 1 XG${side}P2 1 1 [list [list vss mid_$s] [list gate_$s vdd]] SEL_$side
        set x [expr {$x + $release_logic_pitch}]
        release_column $x XO${side}N 1 1 XO${side}P 2 1 [list [list vss SEL_${side}_D] [list vdd SEL_${side}_D]] gate_$s
        set x [expr {$x + $release_logic_pitch}]
    }

    # LINE INPUT
    # The PMOS pair is in series through nor_mid.
    release_column $x XNN1 2 1 XNP1 4 1 {{vss selb} {nor_mid selb}} SEL_S
    set x [expr {$x + $release_logic_pitch}]
    release_column $x XNN2 2 1 XNP2 4 1 {{vss selb} {nor_mid vdd}} SEL_R
    set width [expr {$x + 2.0}]

    # LOGIC TRACKS
    foreach {net track} {
        low L0 high L1 tap L2 DLY0 L3 dly0b L4 DLY1 L5 dly1b L6 SEL_S L7
        mid_s L0 mid_r L1 gate_s U6 gate_r U7 nor_mid U4 SEL_R U1 SEL_S_D U2 SEL_R_D U3
    } {
        release_track $net $track
    }
    release_track selb L4

    # PORTS
    # Each port's track runs to a Metal2 pad at the right edge.
    foreach {net index} {SEL_S 3 SEL_R 4 DLY0 5 DLY1 6 SEL_S_D 7 SEL_R_D 8} {
        set track [lindex [dict get $::release_net_track $net] 0]
        set y [dict get $release_tracks $track]
        release_pin $net [expr {$width - 0.4}] $y $y
        draw_paint m2 [expr {$width - 0.8}] [expr {$y - 0.17}] $width [expr {$y + 0.17}]
        draw_port $net metal2 [expr {$width - 0.8}] [expr {$y - 0.17}] $width [expr {$y + 0.17}] $index
    }

    release_route

    # RAILS
    set height $release_height
    draw_paint m2 0 [expr {$height - 2.0}] $width $height
    draw_port VDD metal2 0 [expr {$height - 2.0}] $width $height 1
    draw_paint m2 0 0 $width 2.0
    draw_port VSS metal2 0 0 $width 2.0 2

    release_tie psd psc 0.5 0.3 [expr {$width - 0.5}] 1.7
    draw_paint m1 0.3 0.25 [expr {$width - 0.3}] 1.75
    draw_paint via1 0.6 0.5 [expr {$width - 0.6}] 1.5
    # One NWell for each stage, clear of the resistors, and one for the logic
    lappend wells [expr {$logic_x - 1.0}] [expr {$width - 0.2}]
    foreach {left right} $wells {
        draw_paint nwell $left [expr {$release_pbottom - 0.4}] $right [expr {$height - 0.3}]
        release_tie nsd nsc [expr {$left + 0.3}] [expr {$height - 2.05}] [expr {$right - 0.3}] [expr {$height - 0.65}]
    }
    draw_paint m1 0.3 [expr {$height - 2.2}] [expr {$width - 0.3}] [expr {$height - 0.5}]
    draw_paint via1 0.6 [expr {$height - 1.8}] [expr {$width - 0.6}] [expr {$height - 0.8}]

    # VSS SHEET
    # TopMetal1 over every MIM, down to the VSS rail left of the first plate
    draw_paint m6 0.2 0.2 [expr {$mim_right + 0.2}] [expr {$mim_top + 0.2}]
    draw_via via5 m5 m6 0.4 0.5 1.3 1.4
    draw_via via4 m4 m5 0.4 0.5 1.3 1.4
    draw_via via3 m3 m4 0.4 0.5 1.3 1.4
    draw_via via2 m2 m3 0.4 0.5 1.3 1.4

    # MIM DROPS
    foreach {drop_x net} $drops {
        set track [lindex [dict get $::release_net_track $net] 0]
        set y [dict get $release_tracks $track]
        set tab_y [expr {[lindex [draw_pin XC[string range $net 4 end] C2] 1] - 1.6 - 0.4}]
        draw_paint m4 [expr {$drop_x - 0.16}] [expr {min($y, $tab_y) - 0.16}] [expr {$drop_x + 0.16}] [expr {max($y, $tab_y) + 0.16}]
        release_via3 $drop_x $y
    }

    select top cell
    units {*}$saved_units
}

# The core's flow sources this file for the drawing alone.
if {[info exists release_as_subcell]} return

if {[catch {
    krait_release_draw
    writeall force
    gds write krait_release.gds
} message]} {
    puts stderr "release.tcl: $message"
    exit 1
}
quit -noprompt
