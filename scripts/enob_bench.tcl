#!/usr/bin/env tclsh
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] enob.tcl]

set setting [characterise::environment]
set dir [dict get $setting dir]
set rref 20e3
set points 200

# PARAMETERS
# The block runs of the model bench, and the comparator noise. The pair
# solution is exact over a step, so a 1 ns step costs only the linear
# interpolation of each crossing, under 1 ps at the fastest discharge.
set parameters [characterise::blocks $setting]
set noise [characterise::noise $setting $parameters]
set parameters [dict merge $parameters $noise]
dict set parameters step_ns 1.0
dict set parameters seed 1
set parameter_file [file join $dir parameters.txt]
characterise::write_parameters $parameter_file $parameters

# CONVERSIONS
set image [characterise::compile $setting model_enob_tb \
               {bench/model_enob_tb.sv model/krait_model.sv rtl/krait_control.sv}]
set raw [file join $dir conversions.csv]
characterise::simulate $image [file join $dir conversions.log] +vdd=[dict get $setting vdd] \
    +first=10e3 +last=75e3 +points=$points +records=$raw +krait_parameters=$parameter_file
if {[catch {records::read_numbers $raw {rsens_ohm count_s count_r conversion_us}} rows]} {
    characterise::fail $rows
}
if {[llength $rows] != $points} {
    characterise::fail "$raw holds [llength $rows] conversions, not $points"
}

# ENOB
if {[catch {
    set xs [list]
    set ys [list]
    foreach row $rows {
        lappend xs [dict get $row rsens_ohm]
        lappend ys [enob::measured [dict get $row count_s] [dict get $row count_r] $rref]
    }
    set bits [enob::bits $xs $ys]
    set left [enob::residuals $xs $ys]
} message]} {
    characterise::fail $message
}

# RECORD
set handle [open [file join $dir records.csv] w]
puts $handle "rsens_ohm,count_s,count_r,conversion_us,measured_ohm,count_ratio_error_pct,residual_ohm"
set errors [list]
foreach row $rows measured $ys residual $left {
    set rsens [dict get $row rsens_ohm]
    set error [expr {($measured / $rsens - 1.0) * 100.0}]
    lappend errors [dict create error $error]
    puts $handle [format "%.3f,%.0f,%.0f,%.4f,%.3f,%.5f,%.3f" $rsens [dict get $row count_s] \
                      [dict get $row count_r] [dict get $row conversion_us] $measured $error $residual]
}
close $handle
set worst [dict get [records::worst $errors error] error]

# FIGURES
# The bands come from the noise run's own log. noise_mv is the largest of
# the four, which the datasheet quotes.
set bands [characterise::figures [file join $dir noise run.log] \
               {hi_band_10k_hz hi_band_75k_hz lo_band_10k_hz lo_band_75k_hz}]
puts "Comparator noise is an estimate from .noise at each DC trip point, over each comparator's band at the 10 and 75 kOhm slopes."
dict for {name value} $noise {
    puts "${name}_mv = [format %.4f [expr {$value * 1e3}]]"
}
dict for {name value} $bands {
    puts "$name = [format %.4g $value]"
}
puts "noise_mv = [format %.4f [expr {[tcl::mathfunc::max {*}[dict values $noise]] * 1e3}]]"
puts "count_ratio_error_worst_pct = [format %.4f [expr {abs($worst)}]]"
puts "residual_rms_ohm = [format %.3f [enob::rms $left]]"
puts "bits = [format %.3f $bits]"
