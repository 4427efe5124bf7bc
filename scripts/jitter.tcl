#!/usr/bin/env tclsh
# Usage: tclsh scripts/jitter.tcl OUTDIR

proc fail {message} {
    puts stderr "jitter: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: jitter.tcl OUTDIR"
}
set out [file normalize [lindex $argv 0]]
set root [file normalize [file join [file dirname [info script]] ..]]
set sim [file join $root scripts sim.tcl]
set jobs 2
set started [clock seconds]

# The sign-off corners of signoff/krait.limits.toml
set corners {
    tt   tt 1.2  27  typ
    slow ss 1.08 -40 wcs
    fast ff 1.32 125 bcs
}
set sides {hi lo}
set slopes {10k 75k}

# RUNS
# Each stage's runs go two at a time, and a stage starts when the one
# before it has ended.
proc start {} {
    global queue running jobs out sim root pipes
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job run deck mos vdd temp params
        set dir [file join $out $run]
        file delete -force $dir
        file mkdir $dir
        set command [list tclsh $sim [file join $root bench $deck] $dir $mos $vdd $temp {*}$params]
        set pipe [open |[concat $command [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        set pipes($pipe) [list $run $dir [clock seconds] ""]
        fileevent $pipe readable [list collect $pipe]
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc collect {pipe} {
    global pipes running status figures seconds
    lassign $pipes($pipe) run dir begin text
    append text [read $pipe]
    if {![eof $pipe]} {
        lset pipes($pipe) 3 $text
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe}]
    unset pipes($pipe)
    set handle [open [file join $dir sim.out] w]
    puts -nonewline $handle $text
    close $handle
    set status($run) [expr {$failed ? "failed" : "ok"}]
    set seconds($run) [expr {[clock seconds] - $begin}]
    set figures($run) [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures($run) $name $value
        }
    }
    puts stderr [format "jitter: %-22s %-6s %4d s" $run $status($run) $seconds($run)]
    incr running -1
    start
}

proc stage {runs} {
    global queue running done
    set queue $runs
    set running 0
    set done 0
    start
    vwait done
}

# A figure of a run that failed, or that the run did not print, stops the
# table.
proc figure {run name} {
    global status figures out
    if {$status($run) ne "ok"} {
        fail "$run failed ([file join $out $run sim.out])"
    }
    if {![dict exists $figures($run) $name]} {
        fail "$run printed no $name ([file join $out $run sim.out])"
    }
    dict get $figures($run) $name
}

file mkdir $out

# DELAYS AND SLOPES
set runs [list]
foreach {corner mos vdd temp passive} $corners {
    foreach rsens $slopes {
        lappend runs [list $corner-comparator-$rsens model_comparator.sp $mos $vdd $temp \
                          [list passive=$passive rsens=$rsens]]
    }
}
stage $runs

# NOISE
set runs [list]
foreach {corner mos vdd temp passive} $corners {
    set params [list passive=$passive]
    foreach side $sides {
        foreach rsens $slopes {
            lappend params ${side}_delay_$rsens=[figure $corner-comparator-$rsens ${side}_delay_ns]
            lappend params ${side}_slope_$rsens=[figure $corner-comparator-$rsens ${side}_slope_v_per_ns]
        }
    }
    lappend runs [list $corner-noise model_noise.sp $mos $vdd $temp $params]
}
stage $runs

# JITTER
# Every corner at both slopes, and at tt the same runs with the noise off
# and doubled.
set runs [list]
foreach {corner mos vdd temp passive} $corners {
    set scales [expr {$corner eq "tt" ? {1 0 2} : {1}}]
    foreach rsens $slopes {
        set params [list passive=$passive]
        foreach side $sides {
            lappend params k_$side=[figure $corner-comparator-10k k_$side]
            lappend params slope_$side=[figure $corner-comparator-$rsens ${side}_slope_v_per_ns]
            lappend params noise_$side=[figure $corner-noise ${side}_noise_${rsens}_v]
            lappend params density_$side=[figure $corner-noise ${side}_density_$rsens]
        }
        foreach scale $scales {
            lappend runs [list $corner-jitter-$rsens-x$scale comparator_jitter.sp $mos $vdd $temp \
                              [concat $params [list noise_scale=$scale]]]
        }
    }
}
stage $runs

# TABLE
# Measured over estimate must lie within 0.6 to 1.1. The estimate's band,
# 1/(2 t_d), is a little wide, and the seeded noise is white at the density
# of the band's upper half, without the flicker that the estimate holds, so
# the ratio reads under 1 (0.71 to 0.98, `make jitter` on 5a1df9d). Each
# measured figure is the rms of 30 edges, good to about 13%
# (1/sqrt(2 x 29)), so the upper end leaves one of those above 0.98 and the
# lower end a little under one below 0.71.
set ratio_low 0.6
set ratio_high 1.1
set failures [list]
set lines [list "| Corner | Slope | Comparator | CX slope | Noise, rms | Band | t_d | Estimate | Measured | Measured / estimate | Run |" \
               "|---|---|---|---|---|---|---|---|---|---|---|"]
foreach {corner mos vdd temp passive} $corners {
    foreach rsens $slopes {
        set run $corner-jitter-$rsens-x1
        foreach side $sides {
            set estimate [figure $run ${side}_estimate_ps]
            set measured [figure $run ${side}_jitter_ps]
            set ratio [expr {$measured / $estimate}]
            if {$ratio < $ratio_low || $ratio > $ratio_high} {
                lappend failures [format "%s %s %s: measured over estimate %.2f, outside %.2f to %.2f" \
                    $corner $rsens [string toupper $side] $ratio $ratio_low $ratio_high]
            }
            lappend lines [format "| %s | %s | %s | %.3f mV/ns | %.3f mV | %.0f MHz | %.2f ns | %.0f ps | %.0f ps | %.2f | %d s |" \
                $corner $rsens [string toupper $side] \
                [expr {[figure $corner-comparator-$rsens ${side}_slope_v_per_ns] * 1e3}] \
                [expr {[figure $corner-noise ${side}_noise_${rsens}_v] * 1e3}] \
                [expr {[figure $corner-noise ${side}_band_${rsens}_hz] / 1e6}] \
                [figure $corner-noise ${side}_td_${rsens}_ns] \
                $estimate $measured $ratio $seconds($run)]
        }
    }
}

# NOISE OFF AND DOUBLED
# With the noise off what is left is the simulator's own floor, and with it
# doubled the jitter must double, since the comparator is linear over a few
# mV about its trip point.
set checks [list "| Slope | Comparator | Noise off | Noise | Noise doubled | Doubled / single |" \
                "|---|---|---|---|---|---|"]
foreach rsens $slopes {
    foreach side $sides {
        set off [figure tt-jitter-$rsens-x0 ${side}_jitter_ps]
        set single [figure tt-jitter-$rsens-x1 ${side}_jitter_ps]
        set double [figure tt-jitter-$rsens-x2 ${side}_jitter_ps]
        set ratio [expr {$double / $single}]
        lappend checks [format "| %s | %s | %.1f ps | %.1f ps | %.1f ps | %.3f |" \
                            $rsens [string toupper $side] $off $single $double $ratio]
        if {$off > 0.1 * $single} {
            lappend failures "tt $rsens [string toupper $side]: $off ps with the noise off against $single ps with it"
        }
        if {abs($ratio - 2.0) > 0.3} {
            lappend failures "tt $rsens [string toupper $side]: doubled noise gives $ratio times the jitter"
        }
    }
}

set summary [join [concat $lines [list ""] $checks] "\n"]
append summary "\n\nEstimates from .noise, since ngspice's devices are silent in a transient.\n"
append summary "Measured over estimate must lie within $ratio_low to $ratio_high.\n"
append summary "make jitter took [expr {([clock seconds] - $started + 30) / 60}] min."
set handle [open [file join $out table.md] w]
puts $handle $summary
close $handle
puts $summary

if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "jitter: $failure"
    }
    fail "[llength $failures] checks failed"
}
