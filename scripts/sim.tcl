#!/usr/bin/env tclsh
# Runs one bench deck in ngspice at one corner, outside sign-off, and prints its figures.
# Usage: tclsh scripts/sim.tcl DECK OUTDIR CORNER VDD TEMP ?passive=typ|wcs|bcs? ?NAME=VALUE ...?

proc fail {message} {
    puts stderr "sim: $message"
    exit 1
}

if {[llength $argv] < 5} {
    fail "usage: sim.tcl DECK OUTDIR CORNER VDD TEMP ?passive=typ|wcs|bcs? ?NAME=VALUE ...?"
}
lassign $argv deck out corner vdd temp
set overrides [lrange $argv 5 end]
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]

# CORNER
# Passive corners follow the transistors, as in the sign-off corners, unless
# passive= is given. The kit's diodes have no skewed corners, so sf and fs
# take the typical ones, as the sign-off does.
switch -- $corner {
    tt - sf - fs {set passive typ; set diode tt}
    ss {set passive wcs; set diode ss}
    ff {set passive bcs; set diode ff}
    default {fail "CORNER is one of tt, ss, ff, sf, fs, not '$corner'"}
}
set label $corner
set params [list]
foreach override $overrides {
    if {[regexp {^passive=(.*)$} $override -> passive]} {
        if {$passive ni {typ wcs bcs}} {
            fail "passive is one of typ, wcs, bcs, not '$passive'"
        }
        set label "$corner with $passive passives"
    } else {
        lappend params $override
    }
}
foreach {name value} [list vdd $vdd temp $temp] {
    if {![string is double -strict $value]} {
        fail "$name must be a number, not '$value'"
    }
}
set models [file join $kit libs.tech ngspice models]
set header [list]
foreach {file section} [list MOSlv mos_$corner MOShv mos_$corner RES res_$passive CAP cap_$passive HBT hbt_$passive DIO dio_$diode] {
    lappend header ".lib [file join $models corner$file.lib] $section"
}
lappend header ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
lappend header ".option seed=1 method=gear reltol=1e-4" ".temp $temp" ".param vdd=$vdd"

# DECK
file mkdir $out
set out [file normalize $out]
set source [file normalize $deck]
set handle [open $source]
set lines [split [read $handle] "\n"]
close $handle
set body [list]
set cosim 0
foreach line [lrange $lines 1 end] {
    set line [string map [list {$ROOT} $root] $line]
    if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> path]} {
        if {[file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $source] $path]]"
        }
    }
    # ngspice lowers the case of sim_args, so the compiled logic is linked into the run folder.
    if {[regexp {^(\s*\.model.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head path tail]} {
        if {![file exists $path]} {
            fail "the co-simulated logic $path is not built (make build)"
        }
        set link [file join $out cosim[incr cosim].vvp]
        file delete $link
        file link -symbolic $link $path
        set line "$head./[file tail $link]$tail"
    }
    lappend body $line
}
foreach override $params {
    if {![regexp {^(\w+)=(\S+)$} $override -> name value]} {
        fail "parameter '$override' is not NAME=VALUE"
    }
    lappend body ".param $name=$value"
}
set run [file join $out run.sp]
set handle [open $run w]
puts $handle "* [file tail $deck] at $label, $vdd V, $temp C"
puts $handle [join $header "\n"]
puts $handle [join $body "\n"]
close $handle

# RUN
source [file join $root scripts ngspice.tcl]
lassign [ngspice::run $out run.sp $kit] status log
set errors [ngspice::errors $log]
# A failed run prints no figures, since it may have stopped part way.
if {$status || [llength $errors]} {
    fail "ngspice failed in $out/run.log: [join [lrange $errors 0 2] {; }]"
}
foreach line [split $log "\n"] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value] && ![string match "* bytes*" $line]} {
        puts "$name = $value"
    } elseif {[regexp {^interval \d+:|^conversion did not complete} $line]} {
        puts $line
    }
}
