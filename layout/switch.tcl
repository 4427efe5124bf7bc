source [file join [file dirname [info script]] draw.tcl]
set release_as_subcell 1
source [file join [file dirname [info script]] release.tcl]

# FLOORPLAN
set switch_width 41.0
set switch_height 27.4
set switch_mirror 0

set switch_ntop 18.6        ;# top of every driver NMOS channel
set switch_pbottom 21.6     ;# bottom of every driver PMOS channel
set switch_vss_tap 15.0     ;# driver NMOS sources run down to here
set switch_vdd_tap 25.3     ;# PMOS sources run up to here
set switch_track 20.1       ;# gate inputs between the driver rows

# The release cell stands right of the reference channel with its ports
# facing away from RREF. The gap keeps it more than 8 um, the extraction's
# coupling halo, from the RREF drop, so RREF sees none of its nets. Metal3
# tracks above it carry the selects back.
set switch_release_gap 8.0
set switch_release_tracks {SEL_S 0.0 SEL_S_D 0.6 SEL_R_D 1.2 SEL_R 2.8}  ;# above the cell's top

# DRAWING HELPERS
# Coordinates are in um from the cell's lower-left corner. The reference
# channel is drawn by the sensor channel's code with x mirrored about CX.
proc switch_x {x} {
    global switch_mirror switch_width
    if {$switch_mirror} {
        return [expr {$switch_width - $x}]
    }
    return $x
}

proc switch_paint {layer x0 y0 x1 y1} {
    draw_paint $layer [switch_x $x0] $y0 [switch_x $x1] $y1
}

# One Via1 cut with its Metal1 and Metal2 pads
proc switch_via {x y} {
    switch_paint m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    switch_paint m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    switch_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 cuts along a source or drain stripe
proc switch_stripe_via {x y0 y1} {
    switch_paint via1 [expr {$x - 0.12}] $y0 [expr {$x + 0.12}] $y1
}

proc switch_tie {diffusion contact x0 y0 x1 y1} {
    switch_paint $diffusion $x0 $y0 $x1 $y1
    switch_paint $contact [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    switch_paint m1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc switch_port {name index x0 y0 x1 y1} {
    draw_port $name metal2 [switch_x $x0] $y0 [switch_x $x1] $y1 $index
}

# A kit device with its lower-left corner at (x, y). Returns its stripe
# geometry in the unmirrored frame, read from the generator's labels.
proc switch_device {name type x y w l nf args} {
    global switch_mirror switch_width

    # The mirrored copy is generated out of the way first, since Magic refuses
    # a use on top of an identical one.
    set lift [expr {$switch_mirror ? 500.0 : 0.0}]
    set geometry [draw_device $name $type $x [expr {$y + $lift}] $w $l $nf {*}$args]
    foreach key {bottom top gate_y} {
        dict set geometry $key [expr {[dict get $geometry $key] - $lift}]
    }

    if {$switch_mirror} {
        select cell $name
        set bbox [box values]
        move e [draw_um [expr {$switch_width - [lindex $bbox 0] - [lindex $bbox 2]}]]
        move s [draw_um $lift]
        select clear
    }
    return $geometry
}

proc switch_stripe {geometry index} {
    return [expr {[dict get $geometry first] + $index * [dict get $geometry pitch]}]
}

# DRIVER COLUMN
# Sources on stripe x (and x + 1.02), the output on stripe x + 0.51 with a
# Metal2 riser, the input on a via left of the column
proc switch_inverter {nname pname x nw nnf pw pnf {supply_top ""}} {
    global switch_ntop switch_pbottom switch_vss_tap switch_vdd_tap switch_track

    if {$supply_top eq ""} {
        set supply_top $switch_vdd_tap
    }

    set gates {}
    set riser_bottom {}
    if {$nname ne ""} {
        set n [switch_device $nname sg13_lv_nmos [expr {$x - 0.15}] \
            [expr {$switch_ntop - $nw - 0.18}] $nw 0.13 $nnf topc 1 botc 0]
        set bottom [dict get $n bottom]
        for {set k 0} {$k <= $nnf} {incr k 2} {
            set stripe [switch_stripe $n $k]
            switch_paint m1 [expr {$stripe - 0.13}] $switch_vss_tap [expr {$stripe + 0.13}] [expr {$bottom + 0.2}]
        }
        set drain [switch_stripe $n 1]
        if {$nw >= 0.8} {
            set riser_bottom [expr {$bottom + 0.15}]
            switch_stripe_via $drain $riser_bottom [expr {$switch_ntop - 0.15}]
        } else {
            # No room for a via on so narrow a contact, so the drain stripe
            # drops below the channel.
            switch_paint m1 [expr {$drain - 0.13}] [expr {$bottom - 0.9}] [expr {$drain + 0.13}] [expr {$bottom + 0.1}]
            set riser_bottom [expr {$bottom - 0.8}]
            switch_stripe_via $drain $riser_bottom [expr {$bottom - 0.4}]
        }
        lappend gates [dict get $n gate_x] [dict get $n gate_y]
    }

    set p [switch_device $pname sg13_lv_pmos [expr {$x - 0.46}] \
        [expr {$switch_pbottom - 0.37}] $pw 0.13 $pnf topc 0 botc 1]
    set top [dict get $p top]
    for {set k 0} {$k <= $pnf} {incr k 2} {
        set stripe [switch_stripe $p $k]
        switch_paint m1 [expr {$stripe - 0.13}] [expr {$top - 0.2}] [expr {$stripe + 0.13}] $supply_top
    }
    set drain [switch_stripe $p 1]
    switch_stripe_via $drain [expr {$switch_pbottom + 0.15}] [expr {$top - 0.15}]
    if {$riser_bottom eq ""} {
        set riser_bottom [expr {$switch_pbottom + 0.15}]
    }
    switch_paint m2 [expr {$drain - 0.15}] [expr {$riser_bottom - 0.05}] [expr {$drain + 0.15}] [expr {$top - 0.1}]

    # Gate and input
    set gate_x [dict get $p gate_x]
    set gate_low [expr {$switch_track - 0.07}]
    if {$gates ne ""} {
        set gate_low [lindex $gates 1]
    }
    switch_paint m1 [expr {$gate_x - 0.13}] [expr {$gate_low - 0.08}] [expr {$gate_x + 0.13}] [expr {[dict get $p gate_y] + 0.08}]
    switch_paint m1 [expr {$x - 0.5}] [expr {$switch_track - 0.15}] [expr {$gate_x + 0.13}] [expr {$switch_track + 0.15}]
    switch_via [expr {$x - 0.35}] $switch_track
    return $drain
}

proc switch_link {from x} {
    global switch_track
    switch_paint m2 [expr {$from - 0.15}] [expr {$switch_track - 0.15}] [expr {$x - 0.2}] [expr {$switch_track + 0.15}]
}

# SELECT CHANNEL
# The upper device sits at the cell's edge with the resistor pad, the lower
# one next to the CX strap.
proc switch_select_half {names resistor_pin resistor_index} {
    lassign $names n1 p1 n2 p2 upper lower pullup supply

    # T-SWITCH
    # The resistor takes the upper device's four inner stripes, each a drain
    # shared by two fingers, and none of the outer ones.
    set upper_geometry [switch_device $upper sg13_lv_nmos 3.0 5.12 7.5 0.13 8 topc 1 botc 0]
    set lower_geometry [switch_device $lower sg13_lv_nmos 8.0 2.62 10 0.13 8 topc 1 botc 0]
    foreach k {1 3 5 7} {
        switch_stripe_via [switch_stripe $upper_geometry $k] 9.45 12.25
    }
    switch_paint m2 0.5 9.3 6.95 12.4
    switch_port $resistor_pin $resistor_index 0.5 9.3 2.5 12.4

    # Middle node strap, lower sources to VSS
    foreach k {0 2 4 6 8} {
        switch_stripe_via [switch_stripe $upper_geometry $k] 5.75 8.55
        set stripe [switch_stripe $lower_geometry $k]
        switch_paint m1 [expr {$stripe - 0.13}] 1.5 [expr {$stripe + 0.13}] 3.0
    }
    foreach k {1 3 5 7} {
        switch_stripe_via [switch_stripe $lower_geometry $k] 5.75 8.55
    }
    switch_paint m2 2.9 5.6 12.0 8.7

    # Gate bus
    switch_paint m1 3.0 12.94 12.38 13.45

    # DRIVER
    set out1 [switch_inverter $n1 $p1 2.3 1 1 2 1]
    set out2 [switch_inverter $n2 $p2 4.0 3 2 2 1]
    set mid [switch_inverter "" $pullup 8.5 0 0 1 1 23.55]
    switch_link $out1 4.0
    switch_paint m2 0.5 19.5 2.1 20.7   ;# delayed select lands here

    # Gate risers to the bus, one from the driver and one to the pull-up
    switch_paint m2 [expr {$out2 - 0.15}] 13.05 [expr {$out2 + 0.15}] 18.0
    switch_via $out2 13.2
    switch_paint m2 8.0 13.05 8.3 20.25
    switch_via 8.15 13.2

    # PULL-UP HEADER
    # Above the driver row, its drain joined to the pull-up's source
    set header [switch_device $supply sg13_lv_pmos 6.44 22.53 2 0.13 1 topc 0 botc 1]
    set source [switch_stripe $header 0]
    set drain [switch_stripe $header 1]
    set top [dict get $header top]
    switch_paint m1 [expr {$source - 0.13}] [expr {$top - 0.2}] [expr {$source + 0.13}] 25.3
    switch_paint m1 [expr {$drain - 0.13}] 23.25 8.63 23.55

    # Gate contact down to a via stack clear of the stripes
    set gate_x [dict get $header gate_x]
    set gate_y [expr {[dict get $header gate_y] - 0.5}]
    switch_paint m1 [expr {$gate_x - 0.08}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.08}] [expr {$gate_y + 0.55}]
    switch_via $gate_x $gate_y
    switch_paint m2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
    switch_paint via2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    switch_paint m3 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]

    # Pull-up riser, clear of the resistor strap
    switch_paint m2 [expr {$mid - 0.15}] 8.6 [expr {$mid + 0.15}] 22.0

    # TIES
    switch_paint m1 0.3 0.25 1.3 15.15
    switch_tie psd psc 0.5 14.0 12.5 15.0
    switch_paint m1 0.3 13.85 12.5 15.15
    switch_paint nwell 0.2 21.2 10.0 27.1
    switch_tie nsd nsc 0.5 25.35 9.7 26.75
    return [list $gate_x $gate_y]
}

# RELEASE DELAY
# Each port of XREL rises on Metal4 in a column right of the cell. DLY0 and
# DLY1 go on to the top edge, and the selects turn left on their tracks.
# SEL_S_D and SEL_R_D land on the first drivers' input pads, SEL_S leaves
# at the left edge and SEL_R at the top. Returns the cell's width.
proc switch_release {} {
    global switch_width switch_height switch_track switch_release_gap switch_release_tracks

    lassign [draw_place krait_release XREL [expr {$switch_width + $switch_release_gap}] 0] x0 y0 x1 y1
    set base [expr {max(18.0, $y1 + 0.55)}]
    dict for {net offset} $switch_release_tracks {
        dict set switch_release_tracks $net [expr {$base + $offset}]
    }
    if {[dict get $switch_release_tracks SEL_R] > $switch_height - 2.6} {
        error "krait_release is too tall for the select tracks above it"
    }

    # Port column
    set x [expr {$x1 + 0.6}]
    set index 6
    foreach net {SEL_S SEL_R DLY0 DLY1 SEL_S_D SEL_R_D} {
        lassign [draw_centre [draw_pin XREL $net]] pad_x y
        draw_paint m2 $pad_x [expr {$y - 0.17}] [expr {$x + 0.16}] [expr {$y + 0.17}]
        draw_via via2 m2 m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        draw_via via3 m3 m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        draw_paint m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {[dict exists $switch_release_tracks $net]} {
            set track [dict get $switch_release_tracks $net]
            draw_via via3 m3 m4 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
            draw_paint m4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
            dict set column $net $x
        } else {
            draw_paint m4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] $switch_height
            draw_port $net metal4 [expr {$x - 0.16}] [expr {$switch_height - 0.5}] [expr {$x + 0.16}] $switch_height $index
            incr index
        }
        set x [expr {$x + 0.7}]
    }
    set width $x

    # Tracks, each from its landing to the column
    set landing [dict create SEL_S 0.15 SEL_S_D 1.2 SEL_R_D [expr {$switch_width - 1.2}] SEL_R [expr {$switch_width - 1.3}]]
    dict for {net track} $switch_release_tracks {
        draw_paint m3 [expr {[dict get $landing $net] - 0.15}] [expr {$track - 0.15}] \
            [expr {[dict get $column $net] + 0.16}] [expr {$track + 0.15}]
    }

    # SEL_S out at the left edge, level with the driver inputs
    draw_paint m3 0 [expr {[dict get $switch_release_tracks SEL_S] - 0.15}] 0.5 [expr {$switch_track + 0.36}]
    draw_port SEL_S metal3 0 [expr {$switch_track - 0.36}] 0.5 [expr {$switch_track + 0.36}] 4

    # Delayed selects down to the input pads
    foreach net {SEL_S_D SEL_R_D} {
        set x [dict get $landing $net]
        draw_via via2 m2 m3 [expr {$x - 0.1}] [expr {$switch_track - 0.1}] [expr {$x + 0.1}] [expr {$switch_track + 0.1}]
        draw_paint m3 [expr {$x - 0.15}] [dict get $switch_release_tracks $net] [expr {$x + 0.15}] $switch_track
    }

    # SEL_R up to the top edge
    set x [dict get $landing SEL_R]
    set track [dict get $switch_release_tracks SEL_R]
    draw_via via3 m3 m4 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    draw_paint m4 [expr {$x - 0.36}] [expr {$track - 0.16}] [expr {$x + 0.36}] $switch_height
    draw_port SEL_R metal4 [expr {$x - 0.36}] [expr {$switch_height - 0.5}] [expr {$x + 0.36}] $switch_height 5

    # VDD straps from the cell's rail to the switch's
    lassign [draw_pin XREL VDD] rail_x0 rail_y0 rail_x1 rail_y1
    foreach fraction {0.1 0.5 0.9} {
        set strap [expr {$rail_x0 + $fraction * ($rail_x1 - $rail_x0)}]
        draw_paint m2 [expr {$strap - 1.0}] [expr {$rail_y1 - 0.5}] [expr {$strap + 1.0}] [expr {$switch_height - 1.0}]
    }
    return $width
}

# CELL
proc krait_switch_draw {} {
    global switch_mirror switch_width switch_height
    krait_release_draw

    set height $switch_height
    set centre [expr {$switch_width / 2.0}]

    set saved_units [units]
    units microns
    load krait_switch -silent
    select top cell
    edit
    box 0 0 0 0

    set switch_mirror 0
    set width [switch_release]

    # RAILS
    # The ties stop at the reference channel, since the release cell has its
    # own. The VSS label stops there too, because the core lays a via strip
    # along it and the release cell has Via2 of its own on its rail.
    set tied $switch_width
    switch_paint m2 0 [expr {$height - 2.0}] $width $height
    switch_port VDD 1 0 [expr {$height - 2.0}] $width $height
    switch_paint m2 0 0 $width 2.0
    switch_port VSS 2 0 0 $tied 2.0

    switch_tie psd psc 0.5 0.3 [expr {$tied - 0.5}] 1.7
    switch_paint m1 0.3 0.25 [expr {$tied - 0.3}] 1.75
    switch_paint via1 0.6 0.5 [expr {$tied - 0.6}] 1.5
    switch_paint m1 0.3 25.2 [expr {$tied - 0.3}] 26.9
    switch_paint via1 0.6 25.6 [expr {$tied - 0.6}] 26.6

    # SENSOR AND REFERENCE CHANNELS
    lassign [switch_select_half {XSS1N XSS1P XSS2N XSS2P XMSU XMSL XMSM XMSE} RSNS 9] header_x header_y
    set switch_mirror 1
    switch_select_half {XSR1N XSR1P XSR2N XSR2P XMRU XMRL XMRM XMRE} RREF 10
    set switch_mirror 0

    # POWER-DOWN
    # EN drops on Metal4 to its inverter in the sensor channel's driver row.
    # ENB runs on Metal3 to both pull-up headers.
    set enb [switch_inverter XENN XENP 6.0 0.3 1 0.5 1]
    set en_x 5.65
    switch_paint m2 [expr {$en_x - 0.15}] 20.0 [expr {$en_x + 0.15}] 21.15
    draw_via via2 m2 m3 [expr {$en_x - 0.1}] 20.9 [expr {$en_x + 0.1}] 21.1
    draw_paint m3 [expr {$en_x - 0.2}] 20.8 [expr {$en_x + 0.2}] 21.2
    draw_via via3 m3 m4 [expr {$en_x - 0.1}] 20.9 [expr {$en_x + 0.1}] 21.1
    draw_paint m4 [expr {$en_x - 0.16}] 20.84 [expr {$en_x + 0.16}] $height
    draw_port EN metal4 [expr {$en_x - 0.16}] [expr {$height - 0.5}] [expr {$en_x + 0.16}] $height 11
    switch_paint m2 [expr {$enb - 0.15}] 21.9 [expr {$enb + 0.15}] [expr {$header_y + 0.15}]
    draw_via via2 m2 m3 [expr {$enb - 0.1}] [expr {$header_y - 0.1}] [expr {$enb + 0.1}] [expr {$header_y + 0.1}]
    draw_paint m3 [expr {$enb - 0.16}] [expr {$header_y - 0.15}] [expr {$switch_width - $header_x + 0.2}] [expr {$header_y + 0.15}]

    # PRECHARGE DRIVER
    set out1 [switch_inverter XPD1N XPD1P 11.0 0.5 1 1 1]
    set out2 [switch_inverter XPD2N XPD2P 13.0 1 1 2 1]
    set out3 [switch_inverter XPD3N XPD3P 15.0 0.3 1 3 2]
    switch_link $out1 13.0
    switch_link $out2 15.0
    switch_paint m2 9.5 19.5 10.8 20.7
    switch_port PRE 3 9.5 19.5 10.8 20.7
    switch_tie psd psc 12.5 14.0 16.0 15.0
    switch_paint m1 12.5 13.85 15.5 15.15
    switch_paint nwell 10.0 21.2 16.6 27.1
    switch_tie nsd nsc 9.7 25.35 16.3 26.75

    # PRECHARGE GATE
    # Thick oxide, kept 1.4 um or more from every thin-oxide diffusion so that
    # the oxide marker Magic grows around it never reaches a thin device.
    set nmos [switch_device XMPREN sg13_hv_nmos 18.0 19.13 5 0.45 2 topc 0 botc 1]
    set pmos [switch_device XMPRE sg13_hv_pmos 20.8 15.88 8 0.4 8 topc 0 botc 1]

    # VDD stripes up to the tie
    foreach k {0 2} {
        set stripe [switch_stripe $nmos $k]
        switch_paint m1 [expr {$stripe - 0.13}] [expr {[dict get $nmos top] - 0.2}] [expr {$stripe + 0.13}] 25.3
    }
    foreach k {0 2 4 6 8} {
        set stripe [switch_stripe $pmos $k]
        switch_paint m1 [expr {$stripe - 0.13}] [expr {[dict get $pmos top] - 0.2}] [expr {$stripe + 0.13}] 25.3
    }
    switch_paint nwell 20.8 15.88 28.58 26.92
    switch_tie hvnsd hvnsc 21.42 25.35 27.96 26.25

    # CX plate, strap and pad
    switch_stripe_via [switch_stripe $nmos 1] [expr {[dict get $nmos bottom] + 0.5}] [expr {[dict get $nmos top] - 0.3}]
    foreach k {1 3 5 7} {
        switch_stripe_via [switch_stripe $pmos $k] [expr {[dict get $pmos bottom] + 0.3}] [expr {[dict get $pmos top] - 0.3}]
    }
    switch_paint m2 18.7 16.6 27.4 24.4
    switch_paint m2 [expr {$centre - 1.5}] 3.0 [expr {$centre + 1.5}] 16.6
    switch_paint m2 [expr {$centre - 2.0}] 3.0 [expr {$centre + 2.0}] 7.0
    switch_port CX 8 [expr {$centre - 2.0}] 3.0 [expr {$centre + 2.0}] 7.0

    # npre2 under the CX plate
    set gate_y [dict get $nmos gate_y]
    switch_paint m1 15.125 [expr {$gate_y - 0.08}] [expr {[dict get $nmos gate_x] + 0.1}] [expr {$gate_y + 0.08}]

    # gpre to the PMOS gate bar
    set gate_y [dict get $pmos gate_y]
    switch_paint m2 [expr {$out3 - 0.15}] [expr {$gate_y - 0.18}] [expr {$out3 + 0.15}] 18.0
    switch_paint m2 [expr {$out3 - 0.15}] [expr {$gate_y - 0.18}] 16.95 [expr {$gate_y + 0.18}]
    switch_via 16.8 $gate_y
    switch_paint m1 16.65 [expr {$gate_y - 0.08}] [expr {[dict get $pmos gate_x] + 0.1}] [expr {$gate_y + 0.08}]

    select top cell
    units {*}$saved_units
}
