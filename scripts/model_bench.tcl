#!/usr/bin/env tclsh
source [file join [file dirname [info script]] characterise.tcl]

set setting [characterise::environment]
set dir [dict get $setting dir]
set root $characterise::root

# PARAMETERS
set parameters [characterise::blocks $setting]
dict set parameters step_ns 0.1
set parameter_file [file join $dir parameters.txt]
characterise::write_parameters $parameter_file $parameters

# MODEL AND TRANSISTORS
# The same ratio bench timing on both, signed errors against Rsens/Rref.
set image [characterise::compile $setting model_ratio_tb {bench/model_ratio_tb.sv model/krait_model.sv}]
set rows [list]
foreach rsens {10k 30k 75k} {
    set log [characterise::simulate $image [file join $dir model_$rsens.log] +rsens=[records::ohms $rsens] \
                 +vdd=[dict get $setting vdd] +krait_parameters=$parameter_file]
    set model [dict get [characterise::figures $log {error_signed_pct}] error_signed_pct]
    set log [characterise::run $setting ratio_$rsens [file join $root bench ratio.sp] [list rsens $rsens]]
    set transistors [dict get [characterise::figures $log {error_signed_pct}] error_signed_pct]
    lappend rows [dict create rsens_ohm [records::ohms $rsens] transistor_error_pct $transistors \
                      model_error_pct $model difference_pct [expr {$model - $transistors}]]
}

# RECORD
set handle [open [file join $dir agreement.csv] w]
puts $handle "rsens_ohm,transistor_error_pct,model_error_pct,difference_pct"
foreach row $rows {
    puts $handle [format "%.0f,%.5f,%.5f,%.5f" [dict get $row rsens_ohm] [dict get $row transistor_error_pct] \
                      [dict get $row model_error_pct] [dict get $row difference_pct]]
}
close $handle

# FIGURES
foreach row $rows {
    puts [format "rsens %.0f: transistors %+.4f%%, model %+.4f%%" [dict get $row rsens_ohm] \
              [dict get $row transistor_error_pct] [dict get $row model_error_pct]]
}
puts "error_pct = [format %.4f [expr {abs([dict get [records::worst $rows difference_pct] difference_pct])}]]"
