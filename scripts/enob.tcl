source [file join [file dirname [info script]] records.tcl]

namespace eval enob {}

proc enob::fail {message} {
    return -code error -errorcode {ENOB} $message
}

# Resistance read from one conversion's counts.
proc enob::measured {count_s count_r rref} {
    if {$count_r <= 0 || $count_s < 0} {
        fail "counts $count_s/$count_r give no ratio"
    }
    expr {$rref * double($count_s) / $count_r}
}

# LINE FIT
# Least squares y = intercept + slope x. Returns {slope intercept}.
proc enob::fit {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        fail "[llength $xs] inputs against [llength $ys] readings"
    }
    if {$n < 3} {
        fail "$n points are too few for a line and its residual"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / double($n)}]
        set mean_y [expr {$mean_y + $y / double($n)}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        fail "every input is the same, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$mean_y - $slope * $mean_x}]
}

proc enob::residuals {xs ys} {
    lassign [fit $xs $ys] slope intercept
    set left [list]
    foreach x $xs y $ys {
        lappend left [expr {$y - ($intercept + $slope * $x)}]
    }
    return $left
}

proc enob::rms {values} {
    if {![llength $values]} {
        fail "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

# ENOB
# log2 of the input span over sqrt(12) times the rms error left after the
# best-fit line. The error is referred to the input through the line's
# slope, so a gain error does not count.
proc enob::bits {xs ys} {
    lassign [fit $xs $ys] slope
    set error [expr {[rms [residuals $xs $ys]] / abs($slope)}]
    if {$error == 0.0} {
        fail "no error is left after the line, so the ENOB is unbounded"
    }
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    expr {log($span / (sqrt(12.0) * $error)) / log(2.0)}
}
