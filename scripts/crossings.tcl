#!/usr/bin/env tclsh
# Usage: tclsh scripts/crossings.tcl ?-jobs N? ?-grid extremes|full? OUTDIR ?BENCH ...?

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

set usage "usage: crossings.tcl ?-jobs N? ?-grid extremes|full? OUTDIR ?BENCH ...?"
set jobs 4
set grid extremes
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -jobs {set jobs $value}
        -grid {set grid $value}
        default {fail $usage}
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $grid ni {extremes full}} {
    fail $usage
}
if {[llength $argv] < 1} {
    fail $usage
}
set out [file normalize [lindex $argv 0]]
set selected [lrange $argv 1 end]
set root [file normalize [file join [file dirname [info script]] ..]]
set sim [file join $root scripts sim.tcl]

# CROSSINGS
# The extremes pair each transistor corner with the opposite passives. The
# full grid crosses every transistor corner with each end and the middle of
# the supply and temperature ranges, its passives following the transistors
# as in the sign-off corners.
if {$grid eq "extremes"} {
    set crossings {
        ss_wcs_1.08V_125C ss wcs 1.08 125
        ff_bcs_1.08V_125C ff bcs 1.08 125
        ff_bcs_1.32V_-40C ff bcs 1.32 -40
        ss_bcs_1.08V_-40C ss bcs 1.08 -40
        ff_wcs_1.32V_125C ff wcs 1.32 125
        sf_typ_1.2V_27C sf typ 1.2 27
        fs_typ_1.2V_27C fs typ 1.2 27
    }
} else {
    set crossings [list]
    foreach {mos passive} {tt typ ss wcs ff bcs sf typ fs typ} {
        foreach vdd {1.08 1.2 1.32} {
            foreach temp {-40 27 125} {
                lappend crossings ${mos}_${passive}_${vdd}V_${temp}C $mos $passive $vdd $temp
            }
        }
    }
}

# BENCHES
# Key figures of each bench, in the order of the summary.
set benches {
    startup {{}} {settle_us tap_settle_ns i_bias_ua i_startup_na vh_ratio vl_ratio}
    comparator {10k 75k} {delay_ns d_hi_ns d_lo_ns diff_ns vl_rest vl_cross i_supply_ua}
    switch {{}} {ron_s ron_r ron_pre pre_err_mv pre_settle_ns leak_na c_rsns_ff c_rref_ff gap_min_ns events_found}
    ratio {10k 75k} {error_pct error_signed_pct precharge_hi_ns}
    release {{}} {step_min_ns step_max_ns delay_s0_ns delay_s3_ns delay_r0_ns delay_r3_ns turnoff_ns gap_ns}
    powerdown {{}} {current_ua outputs_high outputs_low_us hi_off_mv lo_off_mv vh_off_mv vl_off_mv}
    wake {{}} {wake_ns outputs_low cx_below_vl_mv}
}

# Only the benches named on the command line, if any
if {[llength $selected]} {
    set known [list]
    set chosen [list]
    foreach {bench values figures} $benches {
        lappend known $bench
        if {$bench in $selected} {
            lappend chosen $bench $values $figures
        }
    }
    foreach bench $selected {
        if {$bench ni $known} {
            fail "no bench '$bench' (one of [join $known {, }])"
        }
    }
    set benches $chosen
}

set queue [list]
foreach {bench values figures} $benches {
    foreach {name mos passive vdd temp} $crossings {
        foreach rsens $values {
            set run [expr {$rsens eq "" ? $bench : "$bench-$rsens"}]
            set params [list passive=$passive]
            if {$rsens ne ""} {
                lappend params rsens=$rsens
            }
            lappend queue [list $name $run $bench $mos $vdd $temp $params]
        }
    }
}

# RUNS
proc start {} {
    global queue running jobs out sim root pipes
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job name run bench mos vdd temp params
        set dir [file join $out $name $run]
        file delete -force $dir
        file mkdir $dir
        set command [list tclsh $sim [file join $root bench $bench.sp] $dir $mos $vdd $temp {*}$params]
        set pipe [open |[concat $command [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        set pipes($pipe) [list $name $run $dir [clock seconds] ""]
        fileevent $pipe readable [list collect $pipe]
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc collect {pipe} {
    global pipes running status output
    lassign $pipes($pipe) name run dir begin text
    append text [read $pipe]
    if {![eof $pipe]} {
        lset pipes($pipe) 4 $text
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe}]
    unset pipes($pipe)
    set handle [open [file join $dir sim.out] w]
    puts -nonewline $handle $text
    close $handle
    set status($name,$run) [expr {$failed ? "failed" : "ok"}]
    set output($name,$run) $text
    puts stderr [format "crossings: %-20s %-15s %-6s %4d s" $name $run $status($name,$run) [expr {[clock seconds] - $begin}]]
    incr running -1
    start
}

set running 0
file mkdir $out
start
vwait done

# FIGURES
# A failed run can stop part way and still print measures, so its figures
# are dropped and the run counts as failed.
set failures [list]
foreach {name mos passive vdd temp} $crossings {
    foreach {bench values figures} $benches {
        foreach rsens $values {
            set run [expr {$rsens eq "" ? $bench : "$bench-$rsens"}]
            if {$status($name,$run) ne "ok"} {
                lappend failures "$name $run: the run failed ([file join $out $name $run sim.out])"
                continue
            }
            foreach line [split $output($name,$run) "\n"] {
                if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                    set found($figure) $value
                }
            }
            set missing [list]
            foreach figure $figures {
                if {![info exists found($figure)]} {
                    lappend missing $figure
                }
            }
            if {[llength $missing]} {
                set status($name,$run) "no figures"
                lappend failures "$name $run: no figure [join $missing {, }]"
            } else {
                foreach figure $figures {
                    set table($name,$run,$figure) $found($figure)
                }
            }
            array unset found
        }
    }
}

# SUMMARY
set lines [list]
foreach {bench values figures} $benches {
    foreach rsens $values {
        set run [expr {$rsens eq "" ? $bench : "$bench-$rsens"}]
        lappend lines "" "## $run" "" "| Crossing | [join $figures { | }] |"
        lappend lines "|---[string repeat {|---} [llength $figures]]|"
        foreach {name mos passive vdd temp} $crossings {
            set row [list]
            foreach figure $figures {
                if {$status($name,$run) ne "ok"} {
                    lappend row [expr {[llength $row] ? "" : $status($name,$run)}]
                } else {
                    lappend row [format %.4g $table($name,$run,$figure)]
                }
            }
            lappend lines "| $name | [join $row { | }] |"
        }
    }
}
set summary [join [lrange $lines 1 end] "\n"]
set handle [open [file join $out summary.md] w]
puts $handle $summary
close $handle
puts $summary

if {[llength $failures]} {
    puts stderr ""
    foreach failure $failures {
        puts stderr "crossings: $failure"
    }
    fail "[llength $failures] of [llength [array names status]] runs failed"
}
puts "\ncrossings: [array size status] runs, every one with its figures"
