set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts records.tcl]
set cases [file join $root tests cases datasheet]
set failures 0

proc equal {name got expected} {
    global failures
    if {[string is double -strict $expected] && [string is double -strict $got]} {
        set same [expr {abs($got - $expected) <= 1e-9 * max(1.0, abs($expected))}]
    } else {
        set same [expr {$got eq $expected}]
    }
    if {!$same} {
        puts "FAIL $name: got '$got', expected '$expected'"
        incr failures
    }
}

# The reading must stop with a message that names the file.
proc refuses {name script pattern} {
    global failures
    if {![catch {uplevel 1 $script} message options]} {
        puts "FAIL $name: accepted"
        incr failures
    } elseif {[dict get $options -errorcode] ne "RECORDS" || ![string match $pattern $message]} {
        puts "FAIL $name: message '$message'"
        incr failures
    }
}

# SIGN-OFF VALUES
set path [file join $cases values.csv]
set values [records::read_values $path]
equal "value of a row" [records::value $values $path comparator_delay slow] 9.227
equal "value at a sample place" [records::value $values $path ratio_corners "slow rsens=75k"] 0.222578
equal "places of a row" [records::places $values ratio_corners] {{tt rsens=10k} {slow rsens=75k}}
equal "unit with a space" [dict get [lindex $values 3] unit] "clock periods"
equal "run folder" [records::point "tt rsens=10k sample 7"] tt_rsens_10k_sample_7
refuses "missing row" {records::value $values $path comparator_delay fast} "*values.csv*comparator_delay*fast*"
refuses "missing file" {records::read_values [file join $cases absent.csv]} "*absent.csv is missing"
refuses "short line" {records::read_values [file join $cases values_short_line.csv]} "*values_short_line.csv line 3*"
set path [file join $cases values_text.csv]
refuses "value not a number" {records::value [records::read_values $path] $path comparator_delay slow} "*values_text.csv*9.2.27*"

# RUN LOGS
set path [file join $cases conversion.log]
set figures [records::read_log $path {idd_ua t_done_us count_ratio_error_pct done}]
equal "supply current" [dict get $figures idd_ua] 165.861
equal "conversion time" [dict get $figures t_done_us] 13.4771
equal "count-ratio error" [dict get $figures count_ratio_error_pct] 0.884956
equal "done" [dict get $figures done] 1
refuses "figure not printed" {records::read_log $path {fault}} "*conversion.log: no fault"

set path [file join $cases comparator.log]
set figures [records::read_log $path {d_hi_ns d_lo_ns delay_ns}]
equal "HI delay, not its longer namesake" [dict get $figures d_hi_ns] 7.668
equal "LO delay" [dict get $figures d_lo_ns] 9.227
refuses "figure printed twice" {records::read_log [file join $cases comparator_twice.log] {d_hi_ns}} "*comparator_twice.log*different*"
refuses "garbled number" {records::read_log [file join $cases comparator_garbled.log] {d_hi_ns}} "*comparator_garbled.log*d_hi_ns*"
refuses "nan" {records::read_log [file join $cases comparator_garbled.log] {d_lo_ns}} "*comparator_garbled.log*nan*"
refuses "missing log" {records::read_log [file join $cases absent.log] {d_hi_ns}} "*absent.log is missing"

# MODEL RECORDS
set columns {rsens_ohm count_s count_r conversion_us measured_ohm count_ratio_error_pct residual_ohm}
set records [records::read_numbers [file join $cases records.csv] $columns]
equal "record count" [llength $records] 3
equal "rms residual" [records::rms $records residual_ohm] [expr {sqrt(25.0 / 3)}]
refuses "empty field" {records::read_numbers [file join $cases records_text.csv] $columns} "*records_text.csv*line 3, count_ratio_error_pct*"
refuses "wrong header" {records::read_numbers [file join $cases records_header.csv] $columns} "*records_header.csv: header*"

# WORST OF SIGNED VALUES
set records [lrange $records 0 1]
lset records 1 [dict replace [lindex $records 1] count_ratio_error_pct -2.5]
foreach order [list $records [lreverse $records]] label {forward reverse} {
    set worst [records::worst $order count_ratio_error_pct]
    equal "worst count-ratio error, $label" [dict get $worst count_ratio_error_pct] -2.5
    equal "worst at its own sensor, $label" [dict get $worst rsens_ohm] 40000
}
set delays [list {corner tt delay 5.474} {corner slow delay 9.227}]
foreach order [list $delays [lreverse $delays]] label {forward reverse} {
    equal "worst delay, $label" [dict get [records::worst $order delay] corner] slow
}
refuses "worst of nothing" {records::worst {} delay} "*no values of delay"

# CONFIGURATION AND REPORT
set path [file join $cases limits.toml]
set tables [records::read_tables $path spec]
equal "limit rows" [llength $tables] 3
equal "upper limit" [records::limit $tables $path comparator_delay] {max 12.0}
equal "lower limit" [records::limit $tables $path enob] {min 7.0}
equal "stretch row" [dict get [lindex $tables 2] stretch] true
equal "corner" [dict get [lindex [records::read_tables $path corner] 0] process] ss
refuses "row without a limit" {records::limit $tables $path model_agreement} "*limits.toml: no row model_agreement"

set report [records::read_report [file join $cases report.json]]
equal "verdict" [dict get $report verdict] PASS
equal "area" [dict get $report figures krait_core.area_um2] 4888.16
equal "drc" [dict get $report drc] pass
equal "lvs" [dict get $report lvs] fail

equal "kilohms" [records::ohms 10k] 10000.0
equal "megohms" [records::ohms 1.5meg] 1500000.0
refuses "not a resistance" {records::ohms 10x} "*10x*"

# BOUND OF A PHASE SUM
# Worked out: at slow e_3 = 3.668 - 1.850 - 1.5 = 0.318 ns is the spread,
# and at fast e_3 = -0.338 ns. The uneven case has its spread inside the codes.
equal "exact eighths" [records::phase_bound {1.0 1.5 2.0 2.5} 4.0] 1.0
equal "long steps" [records::phase_bound {1.850 2.459 3.067 3.668} 4.0] 1.636
equal "short steps" [records::phase_bound {0.787 1.176 1.563 1.949} 4.0] 1.676
equal "uneven steps" [records::phase_bound {1.0 1.7 2.0 2.5} 4.0] 1.4
refuses "three delays" {records::phase_bound {1.0 1.5 2.0} 4.0} "*expected one for each DLY code*"
refuses "empty delay" {records::phase_bound {1.0 1.5 {} 2.5} 4.0} "*are not numbers"

if {$failures} {
    puts "datasheet_test: $failures failed"
    exit 1
}
puts "datasheet_test: pass"
