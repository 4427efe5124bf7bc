#!/usr/bin/env tclsh
source [file join [file dirname [info script]] characterise.tcl]

set setting [characterise::environment]
set dir [dict get $setting dir]
set root $characterise::root

# PARAMETERS
# The comparisons are noiseless, so the model's noise is set to zero.
set parameters [characterise::blocks $setting]
foreach name {hi_noise_10k hi_noise_75k lo_noise_10k lo_noise_75k} {
    dict set parameters $name 0.0
}
dict set parameters step_ns 0.1
set parameter_file [file join $dir parameters.txt]
characterise::write_parameters $parameter_file $parameters

# MODEL AND TRANSISTORS
# The same ratio bench timing on both, signed errors against Rsens/Rref.
# Each route end carries its pin capacitance, so the model sees twice that
# on RSNS and RREF. The last point has 0.1 pF more at each end of the RSNS
# route, the integrator's largest sensitivity.
set image [characterise::compile $setting model_ratio_tb {bench/model_ratio_tb.sv model/krait_model.sv}]
set points {10k 1e-13 1e-13 30k 1e-13 1e-13 75k 1e-13 1e-13 10k 2e-13 1e-13}
set runs [list]
set models [list]
set index 0
foreach {rsens cpin_s cpin_r} $points {
    set name $rsens-[incr index]
    set log [characterise::simulate $image [file join $dir model_$name.log] +rsens=[records::ohms $rsens] \
                 +vdd=[dict get $setting vdd] +c_sensor=[expr {2 * $cpin_s}] \
                 +c_reference=[expr {2 * $cpin_r}] +krait_parameters=$parameter_file]
    lappend models [dict get [characterise::figures $log {error_signed_pct}] error_signed_pct]
    lappend runs [list ratio_$name [file join $root bench ratio.sp] [list rsens $rsens cpin_s $cpin_s cpin_r $cpin_r]]
}
set rows [list]
foreach {rsens cpin_s cpin_r} $points model $models log [characterise::run_all $setting $runs] {
    set transistors [dict get [characterise::figures $log {error_signed_pct}] error_signed_pct]
    lappend rows [dict create rsens_ohm [records::ohms $rsens] c_pin_sensor_f $cpin_s \
                      c_pin_reference_f $cpin_r transistor_error_pct $transistors \
                      model_error_pct $model difference_pct [expr {$model - $transistors}]]
}

# RECORD
set handle [open [file join $dir agreement.csv] w]
puts $handle "rsens_ohm,c_pin_sensor_f,c_pin_reference_f,transistor_error_pct,model_error_pct,difference_pct"
foreach row $rows {
    puts $handle [format "%.0f,%.3g,%.3g,%.5f,%.5f,%.5f" [dict get $row rsens_ohm] [dict get $row c_pin_sensor_f] \
                      [dict get $row c_pin_reference_f] [dict get $row transistor_error_pct] \
                      [dict get $row model_error_pct] [dict get $row difference_pct]]
}
close $handle

# FIGURES
foreach row $rows {
    puts [format "rsens %.0f, pin ends %.2g and %.2g F: transistors %+.4f%%, model %+.4f%%" \
              [dict get $row rsens_ohm] [dict get $row c_pin_sensor_f] [dict get $row c_pin_reference_f] \
              [dict get $row transistor_error_pct] [dict get $row model_error_pct]]
}
puts "error_pct = [format %.4f [expr {abs([dict get [records::worst $rows difference_pct] difference_pct])}]]"
