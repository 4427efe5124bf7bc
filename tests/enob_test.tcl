#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts enob.tcl]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL enob_test: $name"
    }
}

proc refused {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# IDEAL QUANTISER
# A quantiser of step q over a dense sweep leaves q/sqrt(12) rms, so its
# ENOB is log2(span/q): 8 bits for 256 steps across the span.
set step [expr {65000.0 / 256}]
set xs [list]
set ys [list]
for {set index 0} {$index < 20001} {incr index} {
    set x [expr {10000.0 + 65000.0 * $index / 20000}]
    lappend xs $x
    lappend ys [expr {$step * round($x / $step)}]
}
set bits [enob::bits $xs $ys]
check "ideal quantiser of 256 steps gives 8 bits ($bits)" {abs($bits - 8.0) < 0.02}

# Gain and offset fall into the line, and a doubled step costs one bit.
set scaled [list]
set coarse [list]
foreach x $xs y $ys {
    lappend scaled [expr {1.02 * $y - 300.0}]
    lappend coarse [expr {2.0 * $step * round($x / (2.0 * $step))}]
}
check "gain and offset leave the ENOB" {abs([enob::bits $xs $scaled] - $bits) < 0.02}
check "a doubled step costs one bit" {abs([enob::bits $xs $coarse] - ($bits - 1.0)) < 0.05}

# Order of the records
check "reversed records give the same ENOB" \
    {abs([enob::bits [lreverse $xs] [lreverse $ys]] - $bits) < 1e-9}

# KNOWN RESIDUAL
# (0,0) (1,1) (2,0): the line is y = 1/3, residuals -1/3 2/3 -1/3.
lassign [enob::fit {0 1 2} {0 1 0}] slope intercept
check "flat fit" {abs($slope) < 1e-12 && abs($intercept - 1.0 / 3) < 1e-12}
check "known rms" {abs([enob::rms [enob::residuals {0 1 2} {0 1 0}]] - sqrt(6.0 / 27)) < 1e-12}
lassign [enob::fit {0 1 2} {1 3 5}] slope intercept
check "rising fit has a positive slope" {abs($slope - 2.0) < 1e-12 && abs($intercept - 1.0) < 1e-12}
lassign [enob::fit {0 1 2} {5 3 1}] slope intercept
check "falling fit has a negative slope" {abs($slope + 2.0) < 1e-12 && abs($intercept - 5.0) < 1e-12}

# COUNTS
check "counts to ohms" {abs([enob::measured 456 912 20000.0] - 10000.0) < 1e-9}
check "counts in the other order" {abs([enob::measured 912 456 20000.0] - 40000.0) < 1e-9}
check "no reference count is refused" {[refused {enob::measured 456 0 20000.0}]}

# BAD INPUT
check "two points are refused" {[refused {enob::bits {1 2} {1 2}}]}
check "unequal lists are refused" {[refused {enob::bits {1 2 3} {1 2}}]}
check "a constant input is refused" {[refused {enob::bits {5 5 5} {1 2 3}}]}
check "an exact line is refused" {[refused {enob::bits {1 2 3} {2 4 6}}]}
set cases [file join [file dirname [info script]] cases enob]
set columns {rsens_ohm count_s count_r conversion_us}
check "a garbled record is refused" \
    {[refused {records::read_numbers [file join $cases garbled.csv] $columns}]}
check "a short record is refused" \
    {[refused {records::read_numbers [file join $cases short.csv] $columns}]}
check "a missing record file is refused" \
    {[refused {records::read_numbers [file join $cases missing.csv] $columns}]}
check "a good record file is read" \
    {[llength [records::read_numbers [file join $cases good.csv] $columns]] == 3}

puts "enob_test: $passed of [expr {$passed + $failed}] passed"
exit [expr {$failed > 0}]
