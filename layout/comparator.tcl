source [file join [file dirname [info script]] draw.tcl]

namespace eval comparator {
    variable geometry
    variable landing
    variable track
    variable track_base 5.4
    variable track_pitch 0.42
    variable width 0
    variable height 0
}

# DRAWING HELPERS
# Via1 with its metal pads
# The 0.05 um end enclosure goes across on Metal1 and along on Metal2, which
# is the direction each layer runs in.
proc comparator::via {x y {half_width 0.15} {half_height 0.105}} {
    draw_paint metal1 [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
    draw_paint metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    draw_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc comparator::metal2 {x y1 y2} {
    draw_paint metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc comparator::track_y {net} {
    variable track
    variable track_base
    variable track_pitch
    return [expr {$track_base + $track($net) * $track_pitch}]
}

# Metal2 stub down to the track
proc comparator::land {net x y} {
    variable landing
    set y_track [track_y $net]
    metal2 $x $y $y_track

    # Two stubs of one net closer than the Via1 pitch share one via
    if {[info exists landing($net)]} {
        foreach other $landing($net) {
            if {abs($x - $other) < 0.45} {
                draw_paint metal2 [expr {min($x, $other) - 0.1}] [expr {$y_track - 0.15}] \
                    [expr {max($x, $other) + 0.1}] [expr {$y_track + 0.15}]
                return
            }
        }
    }
    via $x $y_track
    lappend landing($net) $x
}

# A track with a single landing is drawn 0.5 um long to meet the Metal1
# area rule.
proc comparator::draw_tracks {} {
    variable landing
    foreach net [array names landing] {
        set xs [lsort -real $landing($net)]
        set y [track_y $net]
        set overhang [expr {[llength $xs] > 1 ? 0.2 : 0.25}]
        draw_paint metal1 [expr {[lindex $xs 0] - $overhang}] [expr {$y - 0.11}] \
            [expr {[lindex $xs end] + $overhang}] [expr {$y + 0.11}]
    }
}

# DEVICE PLACEMENT
# The offsets below were measured on the generator's cells. The first contact
# column sits 0.15 um (NMOS) or 0.46 um (PMOS, NWell included) inside the
# cell and the columns repeat at l + 0.38 um. A 0.15 um finger is drawn as a
# dog bone, which spreads the columns by another 0.06 um.
proc comparator::device {name type w l nf x y {flip 0}} {
    variable geometry
    if {$type eq "nmos"} {
        set top 1
        set bottom 0
        set first 0.15
    } else {
        set top 0
        set bottom 1
        set first 0.46
    }
    set pitch [expr {$l + 0.38 + ($w < 0.2 ? 0.06 : 0)}]
    draw_box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        topc $top botc $bottom conn_gates [expr {$nf > 1}] \
        viasrc 0 viadrn 0 viagate 0

    # Contact strip and gate strap heights
    if {$type eq "nmos"} {
        if {$w < 0.2} {
            lassign {0.175 0.335 0.545 0.705 0.775} strip_low strip_high gate_low gate_high height
        } else {
            set strip_low 0.25
            set strip_high [expr {$w + 0.11}]
            set gate_low [expr {$w + 0.32}]
            set gate_high [expr {$w + 0.48}]
            set height [expr {$w + 0.55}]
        }
    } else {
        if {$w < 0.2 && $l < 0.3} {
            lassign {0.44 0.6 0.07 0.23 0.98} strip_low strip_high gate_low gate_high height
        } elseif {$w < 0.2} {
            lassign {0.38 0.54 0.075 0.235 0.92} strip_low strip_high gate_low gate_high height
        } else {
            set strip_low 0.44
            set strip_high [expr {$w + 0.3}]
            set gate_low 0.07
            set gate_high 0.23
            set height [expr {$w + 0.68}]
        }
    }
    if {$flip} {
        select cell $name
        upsidedown
        select clear
        lassign [list [expr {$height - $strip_high}] [expr {$height - $strip_low}] \
            [expr {$height - $gate_high}] [expr {$height - $gate_low}]] \
            strip_low strip_high gate_low gate_high
    }

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $first + $k * $pitch}]
    }
    set geometry($name) [dict create type $type columns $columns \
        strip_low [expr {$y + $strip_low}] strip_high [expr {$y + $strip_high}] \
        gate_low [expr {$y + $gate_low}] gate_high [expr {$y + $gate_high}] \
        top [expr {$y + $height}]]
}

proc comparator::get {name key} {
    variable geometry
    return [dict get $geometry($name) $key]
}

proc comparator::column {name k} {
    return [lindex [get $name columns] $k]
}

# DEVICE WIRING

# Source or drain column to its net
# The via sits at the gate end of the contact strip. Rail nets run on Metal2
# straight into their rail, every other net drops to its track.
proc comparator::terminal {name k net} {
    variable height
    set x [column $name $k]
    set low [get $name strip_low]
    set high [get $name strip_high]
    if {[get $name gate_low] > $high} {
        set y [expr {$high - 0.145}]
        set away -1
    } else {
        set y [expr {$low + 0.145}]
        set away 1
    }
    via $x $y 0.13 0.145

    # A dog bone strip is too short for the Metal1 area rule, so its pad grows
    # away from the gate.
    if {$high - $low < 0.3} {
        draw_paint metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $away * 0.225}]
    }

    set type [get $name type]
    if {$type eq "nmos" && $net eq "VSS"} {
        metal2 $x $y 0.8
    } elseif {$type eq "pmos" && $net eq "VDD"} {
        metal2 $x $y [expr {$height - 0.8}]
    } else {
        land $net $x $y
    }
}

# Gate strap out to x on Metal1
# A single finger has Metal1 over its poly contact only, not out to its columns.
proc comparator::strap {name x} {
    set columns [get $name columns]
    set centre [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    draw_paint metal1 $centre [get $name gate_low] $x [get $name gate_high]
}

# Gate to its net at x
# x is a rail column (its Metal2 leaves the other way), a point between two
# columns of a long finger, or a point past the end of the device.
proc comparator::gate {name x net} {
    strap $name $x
    if {[get $name type] eq "nmos"} {
        set y [expr {[get $name gate_high] + 0.05}]
        draw_paint metal1 [expr {$x - 0.15}] [get $name gate_low] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        set y [expr {[get $name gate_low] - 0.05}]
        draw_paint metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [get $name gate_high]
    }
    via $x $y
    land $net $x $y
}

# Gate to contact strip, diodes and dummies
proc comparator::tie {name k} {
    set x [column $name $k]
    strap $name $x
    if {[get $name gate_low] > [get $name strip_high]} {
        draw_paint metal1 [expr {$x - 0.13}] [get $name strip_high] [expr {$x + 0.13}] [get $name gate_high]
    } else {
        draw_paint metal1 [expr {$x - 0.13}] [get $name gate_low] [expr {$x + 0.13}] [get $name strip_low]
    }
}

# Gate bus of a split pair
# Each half of a pair takes its gates out on its own side of the row, so the
# Metal1 bus passes the other half's units clear of their contact strips.
proc comparator::bus {units y1 y2 x net} {
    set left $x
    set right $x
    foreach name $units {
        set first [column $name 0]
        set last [lindex [get $name columns] end]
        if {$y1 > [get $name gate_high]} {
            draw_paint metal1 $first [get $name gate_low] $last $y2
        } else {
            draw_paint metal1 $first $y1 $last [get $name gate_high]
        }
        set left [expr {min($left, $first)}]
        set right [expr {max($right, $last)}]
    }
    draw_paint metal1 [expr {$left - 0.15}] $y1 [expr {$right + 0.15}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via $x $y
    land $net $x $y
}

proc krait_comparator_draw {} {
    set saved_units [units]
    units microns
    load krait_comparator -silent
    select top cell
    edit
    array unset comparator::landing
    array unset comparator::geometry

    set comparator::width 68.1
    set comparator::height 17.7
    set width $comparator::width
    set height $comparator::height
    set nmos_row 2.2
    set pmos_row 10.7

    # TRACKS
    # Where an NMOS stub and a PMOS stub of two nets pass closer than the
    # Metal2 spacing, the PMOS net's track lies at least two above the NMOS
    # one, so the via pads clear.
    array set comparator::track {
        hselb 0 x 0 ref 1 pfold 1 xpc 1 tn 2 psrc 2 IBN 2 tailn 3 nfd 3
        glo 3 xoff 3 EN 2 nfc 4 INP 4 INM 5 pfc 5 hsel 6 psd 6 ncas 7 nfold 8 OUT 8
        pcas 9 IBP 9 tailp 10 pfd 10 y 10 tp 11 nsnk 11 VDD 11
    }

    # NMOS ROW
    comparator::device XMS1N nmos 0.15 0.13 1 9.00 $nmos_row
    comparator::device XMS2N nmos 0.15 0.13 1 10.11 $nmos_row
    comparator::device XMIN nmos 0.5 0.13 1 11.22 $nmos_row
    comparator::device XMG2 nmos 2 0.13 1 12.27 $nmos_row
    comparator::device XMR nmos 2 0.13 1 13.32 $nmos_row
    comparator::device XMCL nmos 1 0.3 1 14.37 $nmos_row
    comparator::device XMD nmos 1 0.3 12 16.05 $nmos_row
    comparator::device XMNCB nmos 0.5 3 1 24.75 $nmos_row
    comparator::device XMPCK nmos 1 1 1 28.67 $nmos_row
    comparator::device XMBP nmos 1 1 1 30.59 $nmos_row
    comparator::device XMTN nmos 1 1 4 32.51 $nmos_row
    comparator::device XMSN nmos 2 0.13 1 38.57 $nmos_row

    # NMOS pair, A B B A between dummies
    comparator::device XMND1 nmos 2 0.13 1 40.73 $nmos_row 1
    comparator::device XMN1A nmos 2 0.13 1 41.78 $nmos_row
    comparator::device XMN2A nmos 2 0.13 1 42.83 $nmos_row 1
    comparator::device XMN2B nmos 2 0.13 1 43.88 $nmos_row 1
    comparator::device XMN1B nmos 2 0.13 1 44.93 $nmos_row
    comparator::device XMND2 nmos 2 0.13 1 45.98 $nmos_row

    comparator::device XDNF nmos 2 0.5 2 47.49 $nmos_row
    comparator::device XMNF nmos 2 0.5 2 49.79 $nmos_row
    comparator::device XDNFC nmos 2 0.3 2 52.55 $nmos_row
    comparator::device XMNFC nmos 2 0.3 2 54.45 $nmos_row
    comparator::device XDNS nmos 2 0.5 2 56.81 $nmos_row
    comparator::device XMXN nmos 2 0.5 2 59.11 $nmos_row
    comparator::device XMXOFF nmos 0.15 0.13 1 64.15 $nmos_row
    comparator::device XMXOFFN nmos 0.15 0.13 1 66.18 $nmos_row

    # PMOS ROW
    # XMOFF is long and thin and lies under the pads. The select and output
    # inverters sit above it, each with its VDD column in a gap between pads.
    comparator::device XMOFF pmos 0.15 10 1 0.2 $pmos_row
    set tier [expr {$pmos_row + 1.22}]
    comparator::device XMIP pmos 1 0.13 1 1.43 $tier
    comparator::device XMS2P pmos 0.3 0.13 1 3.63 $tier
    comparator::device XMS1P pmos 0.15 0.13 1 5.77 $tier

    comparator::device XMLD pmos 2 1 1 11.18 $pmos_row
    comparator::device XMNCK pmos 2 1 1 13.10 $pmos_row
    comparator::device XMRS pmos 2 1 1 15.02 $pmos_row
    comparator::device XMBN pmos 2 1 1 16.94 $pmos_row
    comparator::device XMTP pmos 2 1 9 18.86 $pmos_row
    comparator::device XMSP pmos 4 0.13 2 31.82 $pmos_row

    # PMOS pair, A B B A between dummies
    comparator::device XMPD1 pmos 4 0.13 1 34.49 $pmos_row 1
    comparator::device XMP1A pmos 4 0.13 3 35.54 $pmos_row
    comparator::device XMP2A pmos 4 0.13 3 37.61 $pmos_row 1
    comparator::device XMP2B pmos 4 0.13 3 39.68 $pmos_row 1
    comparator::device XMP1B pmos 4 0.13 3 41.75 $pmos_row
    comparator::device XMPD2 pmos 4 0.13 1 43.82 $pmos_row

    comparator::device XDPF pmos 4 0.5 2 45.33 $pmos_row
    comparator::device XMPF pmos 4 0.5 2 47.63 $pmos_row
    comparator::device XDPFC pmos 4 0.3 2 50.39 $pmos_row
    comparator::device XMPFC pmos 4 0.3 2 52.29 $pmos_row
    comparator::device XDPS pmos 4 0.5 2 54.65 $pmos_row
    comparator::device XMXP pmos 4 0.5 2 56.95 $pmos_row
    comparator::device XDPSC pmos 4 0.3 2 59.71 $pmos_row
    comparator::device XMXPC pmos 4 0.3 2 61.61 $pmos_row
    comparator::device XMPCB pmos 1 1 1 63.97 $pmos_row

    # XMPCOFF and XMXOFFP sit over XMPCB and share its VDD column, which
    # leaves the corner to their right for the EN pad and its drop.
    comparator::device XMPCOFF pmos 0.3 1 1 63.97 [expr {$pmos_row + 2.0}]
    comparator::device XMXOFFP pmos 0.15 0.13 1 64.78 [expr {$pmos_row + 3.3}]

    # PAIR SELECT
    foreach {nmos pmos} {XMS1N XMS1P XMS2N XMS2P} net {hselb hsel} gate {INM hselb} {
        comparator::terminal $nmos 0 $net
        comparator::terminal $nmos 1 VSS
        comparator::gate $nmos [comparator::column $nmos 1] $gate
        comparator::terminal $pmos 0 $net
        comparator::terminal $pmos 1 VDD
        comparator::gate $pmos [comparator::column $pmos 1] $gate
    }

    # NMOS INPUT PAIR
    foreach k {0 2 4} {
        comparator::terminal XMTN $k VSS
    }
    foreach k {1 3} {
        comparator::terminal XMTN $k tn
    }
    comparator::gate XMTN [comparator::column XMTN 0] IBN
    comparator::terminal XMSN 0 tn
    comparator::terminal XMSN 1 tailn
    comparator::gate XMSN [expr {[comparator::column XMSN 1] + 0.45}] hsel
    foreach {unit left right} {
        XMN1A pfold tailn XMN2A psrc tailn XMN2B tailn psrc XMN1B tailn pfold
    } {
        comparator::terminal $unit 0 $left
        comparator::terminal $unit 1 $right
    }
    foreach dummy {XMND1 XMND2} {
        comparator::terminal $dummy 0 VSS
        comparator::terminal $dummy 1 VSS
        comparator::tie $dummy 0
    }
    set top [comparator::get XMN1A top]
    comparator::bus {XMN1A XMN1B} [expr {$top + 0.05}] [expr {$top + 0.29}] \
        [expr {[comparator::column XMND1 0] - 0.55}] INP
    comparator::bus {XMN2A XMN2B} [expr {$nmos_row - 0.29}] [expr {$nmos_row - 0.05}] \
        [expr {[comparator::column XMND2 1] + 0.55}] INM

    # PMOS INPUT PAIR
    foreach k {0 2 4 6 8} {
        comparator::terminal XMTP $k VDD
        comparator::terminal XMTP [expr {$k + 1}] tp
    }
    comparator::gate XMTP [comparator::column XMTP 0] IBP
    comparator::terminal XMSP 0 tailp
    comparator::terminal XMSP 1 tp
    comparator::terminal XMSP 2 tailp
    comparator::gate XMSP [expr {[comparator::column XMSP 2] + 0.45}] hsel
    foreach {unit drain} {XMP1A nfold XMP2A nsnk XMP2B nsnk XMP1B nfold} {
        comparator::terminal $unit 0 $drain
        comparator::terminal $unit 1 tailp
        comparator::terminal $unit 2 $drain
        comparator::terminal $unit 3 tailp
    }
    foreach dummy {XMPD1 XMPD2} {
        comparator::terminal $dummy 0 VDD
        comparator::terminal $dummy 1 VDD
        comparator::tie $dummy 0
    }
    comparator::bus {XMP1A XMP1B} [expr {$pmos_row - 0.29}] [expr {$pmos_row - 0.05}] \
        [expr {[comparator::column XMPD1 0] - 0.55}] INP
    set top [comparator::get XMP2A top]
    comparator::bus {XMP2A XMP2B} [expr {$top + 0.05}] [expr {$top + 0.29}] \
        [expr {[comparator::column XMPD2 1] + 0.55}] INM

    # PAIR LOADS AND FOLDING MIRRORS
    foreach {diode copy gate diode_drain copy_drain} {
        XDPS XMXP psrc psd xpc
        XDPF XMPF pfold pfd pfc
    } {
        foreach name [list $diode $copy] drain [list $diode_drain $copy_drain] {
            comparator::terminal $name 0 VDD
            comparator::terminal $name 1 $drain
            comparator::terminal $name 2 VDD
            comparator::gate $name [comparator::column $name 0] $gate
        }
    }
    foreach {diode copy diode_source copy_source diode_drain copy_drain} {
        XDPSC XMXPC psd xpc psrc x
        XDPFC XMPFC pfd pfc pfold nsnk
    } {
        foreach name [list $diode $copy] source [list $diode_source $copy_source] \
            drain [list $diode_drain $copy_drain] {
            comparator::terminal $name 0 $source
            comparator::terminal $name 1 $drain
            comparator::terminal $name 2 $source
        }
        comparator::gate $diode [expr {[comparator::column $diode 0] - 0.45}] pcas
        comparator::gate $copy [expr {[comparator::column $copy 2] + 0.45}] pcas
    }
    foreach {name drain gate} {XDNF nfd nfold XMNF nfc nfold XDNS nsnk nsnk XMXN x nsnk} {
        comparator::terminal $name 0 VSS
        comparator::terminal $name 1 $drain
        comparator::terminal $name 2 VSS
        if {$drain eq $gate} {
            comparator::tie $name 1
        } else {
            comparator::gate $name [comparator::column $name 0] $gate
        }
    }
    foreach {name source drain} {XDNFC nfd nfold XMNFC nfc psrc} {
        comparator::terminal $name 0 $source
        comparator::terminal $name 1 $drain
        comparator::terminal $name 2 $source
    }
    comparator::gate XDNFC [expr {[comparator::column XDNFC 0] - 0.45}] ncas
    comparator::gate XMNFC [expr {[comparator::column XMNFC 2] + 0.45}] ncas

    # BLEEDS, BIAS AND SECOND STAGE
    foreach {name drain gate} {
        XMBN nfold IBP XMRS glo IBP XMNCK ncas IBP XMLD y IBP XMIP OUT y
    } {
        comparator::terminal $name 0 $drain
        comparator::terminal $name 1 VDD
        comparator::gate $name [comparator::column $name 1] $gate
    }
    foreach {name drain gate} {
        XMBP pfold IBN XMPCK pcas IBN XMG2 y x XMIN OUT y XMXOFF x xoff XMXOFFN xoff EN
    } {
        comparator::terminal $name 0 $drain
        comparator::terminal $name 1 VSS
        comparator::gate $name [comparator::column $name 1] $gate
    }
    foreach {name net rail} {XMR ref VSS XMNCB ncas VSS XMPCB pcas VDD} {
        comparator::terminal $name 0 $net
        comparator::terminal $name 1 $rail
        comparator::tie $name 0
    }

    # TRIP REPLICA AND CLAMP
    for {set k 0} {$k <= 12} {incr k} {
        comparator::terminal XMD $k [expr {$k % 2 ? "glo" : "ref"}]
    }
    comparator::tie XMD 1
    comparator::terminal XMCL 0 VDD
    comparator::terminal XMCL 1 x
    comparator::gate XMCL [expr {[comparator::column XMCL 1] + 0.45}] glo

    # OFF PULL-UP
    # The gate contact sits between the IBP and OUT pad stubs.
    comparator::terminal XMOFF 0 y
    comparator::terminal XMOFF 1 VDD
    comparator::gate XMOFF 9.0 IBN

    # BIAS-OFF HOLDS
    # Both PMOS gates reach right to the EN drop, which runs straight from
    # the pad down to XMXOFFN's gate.
    set en_x [comparator::column XMXOFFN 1]
    comparator::terminal XMPCOFF 0 pcas
    comparator::terminal XMPCOFF 1 VDD
    comparator::gate XMPCOFF $en_x EN
    comparator::terminal XMXOFFP 0 xoff
    comparator::terminal XMXOFFP 1 VDD
    comparator::gate XMXOFFP $en_x EN

    # CLAMP DRAIN SUPPLY
    comparator::land VDD [comparator::column XMOFF 1] \
        [expr {[comparator::get XMOFF strip_low] + 0.145}]

    # PORT PADS
    set pad_top [expr {$height - 1.9}]
    set pad_bottom [expr {$pad_top - 1.3}]
    # The pads go in the schematic's port order, which sets the port indices.
    set pads [list INP 1.3 INM 3.5 IBN 5.7 IBP 7.9 EN $en_x OUT 10.1]
    foreach {net x} $pads {
        draw_paint metal2 [expr {$x - 0.65}] $pad_bottom [expr {$x + 0.65}] $pad_top
        comparator::land $net $x $pad_bottom
    }

    comparator::draw_tracks

    # WELL AND TIES
    draw_paint nwell 0 [expr {$pmos_row - 0.6}] $width [expr {$height - 0.2}]
    draw_paint nsd 0.4 [expr {$height - 1.05}] [expr {$width - 0.4}] [expr {$height - 0.55}]
    draw_paint nsc 0.5 [expr {$height - 0.88}] [expr {$width - 0.5}] [expr {$height - 0.72}]
    draw_paint metal1 0.4 [expr {$height - 1.0}] [expr {$width - 0.4}] [expr {$height - 0.6}]
    draw_paint via1 0.5 [expr {$height - 0.9}] [expr {$width - 0.5}] [expr {$height - 0.7}]
    draw_paint psd 0.4 0.55 [expr {$width - 0.4}] 1.05
    draw_paint psc 0.5 0.72 [expr {$width - 0.5}] 0.88
    draw_paint metal1 0.4 0.6 [expr {$width - 0.4}] 1.0
    draw_paint via1 0.5 0.7 [expr {$width - 0.5}] 0.9

    # RAILS
    draw_paint metal2 0 [expr {$height - 1.6}] $width $height
    draw_paint metal2 0 0 $width 1.6

    # PORTS
    draw_port VDD metal2 0 [expr {$height - 1.6}] $width $height
    draw_port VSS metal2 0 0 $width 1.6
    foreach {net x} $pads {
        draw_port $net metal2 [expr {$x - 0.65}] $pad_bottom [expr {$x + 0.65}] $pad_top
    }

    select top cell
    save krait_comparator
    writeall force
    units {*}$saved_units
}
