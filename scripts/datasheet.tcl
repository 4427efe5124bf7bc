#!/usr/bin/env tclsh
# Usage: tclsh scripts/datasheet.tcl BUILD DOC

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts records.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: datasheet.tcl BUILD DOC"
}
lassign $argv build doc
cd $root
set signoff [file join $build signoff]
set krait [file join $signoff krait]
set core [file join $signoff krait_core]
set work [file join $build datasheet]

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian's gnuplot-nox)"
}

# RUN
# Every input must come from the sign-off run that started after the commit
# line was written. An older file is left from an earlier make test.
set commit_file [file join $build signoff.commit]
if {![file isfile $commit_file]} {
    fail "$commit_file is missing (make test writes it)"
}
set commit_lines [split [string trim [records::read_text $commit_file]] "\n"]
set commit [lindex $commit_lines 0]
if {[llength $commit_lines] != 1
        || !([regexp {^[\w./-]+$} $commit] || $commit eq "not a git checkout")} {
    fail "$commit_file does not hold one line from git describe"
}
set started [file mtime $commit_file]

proc input {path} {
    global started commit_file
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    if {[file mtime $path] < $started} {
        fail "$path is older than $commit_file, so it is not from the last make test"
    }
    return $path
}

proc attempt {script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq "RECORDS"} {
            fail $result
        }
        return -options $options $result
    }
    return $result
}

if {$commit eq "not a git checkout"} {
    set commit_text "a tree outside git"
    set on "outside git"
} elseif {[regexp {^(.*)-dirty$} $commit -> clean]} {
    set commit_text "commit $clean, with uncommitted changes in the work tree"
    set on "on `$commit`"
} else {
    set commit_text "commit $commit"
    set on "on `$commit`"
}
set krait_run "`signoff run signoff/krait.toml` $on"
set core_run "`signoff run signoff/krait_core.toml` $on"

foreach {name folder} [list krait $krait krait_core $core] {
    set path [input [file join $folder report.json]]
    set report($name) [attempt {records::read_report $path}]
    set verdict [dict get $report($name) verdict]
    if {$verdict ni {PASS OPEN FAIL}} {
        fail "$path: verdict $verdict is not that of a whole run"
    }
}

# CONFIGURATION
set limits_file signoff/krait.limits.toml
set limit_tables [attempt {records::read_tables $limits_file spec}]
set corner_tables [attempt {records::read_tables $limits_file corner}]
set cell_tables [attempt {records::read_tables signoff/krait.toml cell}]

proc limit {row} {
    global limit_tables limits_file
    lindex [attempt {records::limit $limit_tables $limits_file $row}] 1
}

# Rows of the project's own stand in signoff/krait.toml.
set own_tables [attempt {records::read_tables signoff/krait.toml spec}]
proc own_limit {row} {
    global own_tables
    lindex [attempt {records::limit $own_tables signoff/krait.toml $row}] 1
}

set corners [list]
foreach table $corner_tables {
    lappend corners [dict get $table name]
}
if {$corners ne {tt slow fast}} {
    fail "$limits_file: corners are '$corners', expected tt, slow and fast"
}

set schematic_cells [list]
set drawn_cells [list]
foreach table $cell_tables {
    if {[dict exists $table layout]} {
        lappend drawn_cells [dict get $table name]
    } else {
        lappend schematic_cells [dict get $table name]
    }
}
if {"krait_core" ni $drawn_cells || ![llength $schematic_cells]} {
    fail "signoff/krait.toml: expected krait_core with a layout key beside schematic cells"
}

# values.csv calls the rows of signoff/krait.toml schematic even where
# krait_core is extracted, so each run's own cells are read instead.
proc netlist {run} {
    set path [input [file join $run cells.spice]]
    set text [records::read_text $path]
    if {[regexp -line {^\* krait_core, extracted} $text]} {
        return "extracted core"
    }
    if {[regexp -line -nocase {^\.subckt krait_core\M} $text]} {
        return "schematic core"
    }
    fail "$path holds no krait_core"
}

proc series {words} {
    if {[llength $words] < 3} {
        return [join $words " and "]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# A model parameter file, one name and value a line
proc read_parameters {path names} {
    set found [dict create]
    foreach line [split [string trim [records::read_text $path]] "\n"] {
        if {[llength $line] != 2} {
            records::fail "$path: '$line' is not a name and a value"
        }
        lassign $line name value
        dict set found $name [records::number $path $name $value]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            records::fail "$path: no $name"
        }
    }
    return $found
}

proc format_number {value places} {
    format %.${places}f $value
}

proc signed {value places} {
    set text [format %+.${places}f $value]
    if {[expr {$text == 0}]} {
        set text [format %.${places}f 0]
    }
    return $text
}

# TRANSISTOR FIGURES
set values_file [input [file join $krait spec values.csv]]
set values [attempt {records::read_values $values_file}]
set core_values_file [input [file join $core spec values.csv]]
set core_values [attempt {records::read_values $core_values_file}]
set netlists [list]

# Ratio error, signed from each run's log and checked against the judged value
set ratio [dict create]
set resistances [list]
foreach where [records::places $values ratio_corners] {
    if {![regexp {^(\w+) rsens=(\S+)$} $where -> corner rsens]} {
        fail "$values_file: ratio_corners at '$where' is not CORNER rsens=R"
    }
    set run [file join $krait spec ratio [records::point $where]]
    set figures [attempt {records::read_log [input [file join $run run.log]] {error_signed_pct error_pct}}]
    set judged [attempt {records::value $values $values_file ratio_corners $where}]
    if {abs(abs([dict get $figures error_signed_pct]) - $judged) > 1e-4 * max($judged, 1e-3)} {
        fail "$run/run.log: error_signed_pct [dict get $figures error_signed_pct] does not match $judged in $values_file"
    }
    dict set ratio $corner $rsens [dict get $figures error_signed_pct]
    lappend netlists [netlist $run]
    if {$rsens ni $resistances} {
        lappend resistances $rsens
    }
}
set resistances [lsort -command {apply {{a b} {
    expr {[records::ohms $a] < [records::ohms $b] ? -1 : [records::ohms $a] > [records::ohms $b]}
}}} $resistances]
foreach corner $corners {
    foreach rsens $resistances {
        if {![dict exists $ratio $corner $rsens]} {
            fail "$values_file: no ratio_corners at '$corner rsens=$rsens'"
        }
    }
}

# Comparator delay
set delay [dict create]
foreach corner $corners {
    set run [file join $krait spec comparator $corner]
    set figures [attempt {records::read_log [input [file join $run run.log]] {d_hi_ns d_lo_ns delay_ns}}]
    set judged [attempt {records::value $values $values_file comparator_delay $corner}]
    if {abs([dict get $figures delay_ns] - $judged) > 1e-3} {
        fail "$run/run.log: delay_ns [dict get $figures delay_ns] does not match $judged in $values_file"
    }
    dict set figures core_ns [attempt {records::value $core_values $core_values_file core_delay $corner}]
    dict set delay $corner $figures
    lappend netlists [netlist $run] [netlist [file join $core spec comparator $corner]]
}

# Whole-circuit conversion at 10 kOhm
set conversion [dict create]
foreach corner $corners {
    set where "$corner rsens=10k"
    set run [file join $krait spec conversion [records::point $where]]
    set log [input [file join $run run.log]]
    set figures [attempt {records::read_log $log {done fault idd_ua t_done_us ratio_error_pct count_ratio_error_pct}}]
    if {[dict get $figures done] != 1 || [dict get $figures fault] != 0} {
        fail "$log: the conversion did not complete (done [dict get $figures done], fault [dict get $figures fault])"
    }
    set judged [attempt {records::value $values $values_file conversion_corners $where}]
    if {abs([dict get $figures ratio_error_pct] - $judged) > 1e-4 * max($judged, 1e-3)} {
        fail "$log: ratio_error_pct [dict get $figures ratio_error_pct] does not match $judged in $values_file"
    }
    dict set conversion $corner $figures
    lappend netlists [netlist $run]
}
set judged [attempt {records::value $values $values_file supply_current "tt rsens=10k"}]
if {abs([dict get $conversion tt idd_ua] - $judged) > 1e-3} {
    fail "conversion at tt: idd_ua [dict get $conversion tt idd_ua] does not match $judged in $values_file"
}

# Figures of one bench at each corner, its judged figure checked against the
# row's value
proc corner_figures {bench row names} {
    global corners krait values values_file netlists
    set judged_name [lindex $names 0]
    set result [dict create]
    foreach corner $corners {
        set run [file join $krait spec $bench $corner]
        set figures [attempt {records::read_log [input [file join $run run.log]] $names}]
        set judged [attempt {records::value $values $values_file $row $corner}]
        if {abs([dict get $figures $judged_name] - $judged) > 1e-4 * max($judged, 1e-3)} {
            fail "$run/run.log: $judged_name [dict get $figures $judged_name] does not match $judged in $values_file"
        }
        dict set result $corner $figures
        lappend netlists [netlist $run]
    }
    return $result
}

# Power-down, the last 100 us of 200 us with EN low
set powerdown [corner_figures powerdown powerdown_current {current_ua outputs_high hi_off_mv lo_off_mv}]

# Wake-up from power-down, every condition of the wake rows
set wake [corner_figures wake wake {wake_ns outputs_low}]
set wake_points [list]
foreach row {wake wake_cold wake_supply wake_mismatch} {
    set places [records::places $values $row]
    if {![llength $places]} {
        fail "$values_file: no $row"
    }
    foreach where $places {
        lappend wake_points [list [attempt {records::value $values $values_file $row $where}] $where]
    }
}
set wake_points [lsort -real -decreasing -index 0 $wake_points]
set wake_late [list]
foreach point $wake_points {
    if {[lindex $point 0] > [own_limit wake]} {
        lappend wake_late [lindex $point 1]
    }
}

set netlists [lsort -unique $netlists]
if {$netlists ne {{extracted core}}} {
    fail "the transistor runs hold a [join $netlists { and a }], expected the extracted core alone"
}

# MODEL FIGURES
set enob_dir [file join $krait spec enob slow]
set record_columns {rsens_ohm count_s count_r conversion_us measured_ohm count_ratio_error_pct residual_ohm}
set records [attempt {records::read_numbers [input [file join $enob_dir records.csv]] $record_columns}]
set enob [attempt {records::read_log [input [file join $enob_dir command.log]] {bits noise_mv}}]
set residual_rms [attempt {records::rms $records residual_ohm}]
set count_worst [attempt {records::worst $records count_ratio_error_pct}]
set times [lsort -real [lmap record $records {dict get $record conversion_us}]]
set sensors [lsort -real [lmap record $records {dict get $record rsens_ohm}]]

set agreement [dict create]
set parameters [dict create]
foreach corner $corners {
    set path [input [file join $krait spec model $corner agreement.csv]]
    dict set agreement $corner [attempt {records::read_numbers $path {rsens_ohm c_pin_sensor_f c_pin_reference_f transistor_error_pct model_error_pct difference_pct}}]
    set names {c_x k_lo r_switch_s lo_delay_10k release_0 release_1 release_2 release_3}
    dict set parameters $corner [attempt {read_parameters [input [file join $krait spec model $corner parameters.txt]] $names}]
}

# Bound of a phase sum from each corner's release delays, in clock periods
set period_ns 4.0
set bounds [dict create]
foreach corner $corners {
    set delays [lmap code {0 1 2 3} {dict get $parameters $corner release_$code}]
    dict set bounds $corner [attempt {records::phase_bound $delays $period_ns}]
}

# RESOLUTION
# The record of the last make resolution, a generated file in doc/.
set resolution_file [file join $doc resolution.md]
set resolution_text [attempt {records::read_text $resolution_file}]
if {![regexp -line {^This file is generated by `make resolution` \(scripts/resolution.tcl\) on (\S+), in ([^,]+),} \
        $resolution_text -> resolution_commit resolution_time]} {
    fail "$resolution_file does not name the make resolution run that wrote it"
}
set resolution_table [regexp -all -inline -line {^\|.*\|$} $resolution_text]
if {[llength $resolution_table] != 5} {
    fail "$resolution_file holds [llength $resolution_table] table lines, expected a header, a rule and three corners"
}

# LAYOUT
set figures [expr {[dict exists $report(krait_core) figures] ? [dict get $report(krait_core) figures] : {}}]
if {![dict exists $figures krait_core.area_um2]} {
    fail "$core/report.json: no krait_core.area_um2"
}
set area [dict get $figures krait_core.area_um2]
foreach check {drc lvs} {
    if {![dict exists $report(krait_core) $check]} {
        fail "$core/report.json: no $check check"
    }
    set layout_check($check) [dict get $report(krait_core) $check]
}
set picture [file join $doc krait_core.png]
if {![file isfile $picture]} {
    fail "$picture is missing (make layout-plot)"
}

# PLOTS
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set data ""
foreach corner $corners {
    append data "# $corner\n"
    foreach rsens $resistances {
        append data "[expr {[records::ohms $rsens] / 1e3}] [dict get $ratio $corner $rsens]\n"
    }
    append data "\n\n"
}
write_file [file join $work ratio.dat] $data

set data ""
foreach record $records {
    append data "[expr {[dict get $record rsens_ohm] / 1e3}] [dict get $record count_ratio_error_pct] [dict get $record conversion_us]\n"
}
write_file [file join $work model.dat] $data

set plots {ratio_error count_error conversion_time}
write_file [file join $work plots.gp] [string map [list @WORK@ $work] {
set terminal pngcairo size 640,400 font "sans,10"
set grid
set key top right
set xlabel "Rsens (kOhm)"
set xrange [5:80]

set output "@WORK@/ratio_error.png"
set ylabel "Interval-ratio error (%)"
plot "@WORK@/ratio.dat" index 0 using 1:2 with linespoints pointtype 7 title "tt", \
     "" index 1 using 1:2 with linespoints pointtype 5 title "slow", \
     "" index 2 using 1:2 with linespoints pointtype 9 title "fast", \
     0 with lines linecolor "black" notitle

set output "@WORK@/count_error.png"
set ylabel "Count-ratio error (%)"
set key bottom right
plot "@WORK@/model.dat" using 1:2 with points pointtype 7 pointsize 0.5 title "model, slow", \
     0 with lines linecolor "black" notitle

set output "@WORK@/conversion_time.png"
set ylabel "Conversion time (us)"
set key top left
plot "@WORK@/model.dat" using 1:3 with lines linewidth 2 title "model, slow"
}]
if {[catch {exec gnuplot [file join $work plots.gp] 2>@1} message]} {
    fail "gnuplot failed: $message"
}
foreach plot $plots {
    set path [file join $work $plot.png]
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    if {[file size $path] > 100000} {
        fail "$path is [file size $path] bytes, over the 100 kB kept for a plot"
    }
}

# DOCUMENT
set limit_ratio [limit ratio_corners]
set limit_ratio_typ [limit ratio_typ]
set limit_ratio_stretch [limit ratio_corners_stretch]
set limit_delay [limit comparator_delay]
set limit_current [limit supply_current]
set limit_enob [limit enob]
set limit_enob_stretch [limit enob_stretch]
set limit_model [limit model_agreement]
set verdict_krait [dict get $report(krait) verdict]
set verdict_core [dict get $report(krait_core) verdict]

set md ""
proc line {{text ""}} {
    global md
    append md $text "\n"
}

line "# krait datasheet"
line
line "This file is generated by `make datasheet` (scripts/datasheet.tcl) from the runs of the last `make test`, `signoff run signoff/krait.toml` (SIGNOFF $verdict_krait) and `signoff run signoff/krait_core.toml` (SIGNOFF $verdict_core), both on $commit_text. It must not be edited by hand."
line
line "krait is a resistive-sensor readout macro on IHP SG13G2. It measures the ratio of a thermistor-type sensor to an external 20 kOhm reference by timing RC discharges of one 20 pF capacitor. The capacitor node CX is precharged to VDD and released into the selected resistor, and two matched comparators fire where CX falls through 0.75 VDD (HI) and 0.25 VDD (LO). Each interval is R C ln 3, so the ratio of the sensor and reference counts is Rsens/Rref. Supply, thresholds, comparator offsets and charge kicked into CX at a fixed instant cancel in the ratio, and there is no trim."
line
line "A conversion runs sixteen intervals in the order S R R S, repeated, on a 250 MHz clock. COUNT_S and COUNT_R hold the sums of the eight sensor and eight reference intervals when DONE is asserted."
line
line "## Block diagram"
line
line "```"
line {VDD ─┬──────────────┬──────────────────[precharge TG]─┐}
line {     │              │                                 │ CX (pin)}
line { [krait_bias]  [krait_ladder]                         ├── [krait_capacitor 20 pF] ── VSS}
line {     │ IBN/IBP     │ VH=0.75 VDD  VL=0.25 VDD         ├── Rsens ── RSNS (pin) ──[SEL_S T-switch]── VSS}
line {     │             ▼              ▼                   └── Rref  ── RREF (pin) ──[SEL_R T-switch]── VSS}
line {     └────────► [comparator HI]  [comparator LO] ◄── CX}
line {                     │ HI             │ LO}
line {                     ▼                ▼}
line {          krait_control (clk 250 MHz) ──► COUNT_S[15:0], COUNT_R[15:0], DONE, FAULT}
line {                     │ EN, PRE, SEL_S, SEL_R, DLY[1:0]}
line {                     └──► krait_switch (release delay, drivers, precharge gate, select switches)}
line "```"
line
line "## Pins"
line
line "| Pin | Direction | Function |"
line "|---|---|---|"
line "| VDD, VSS | supply | 1.08 to 1.32 V |"
line "| EN | input | Powers up the bias, the ladder, the comparators and the switch network. Low holds HI and LO low |"
line "| PRE | input | Precharges CX to VDD |"
line "| SEL_S, SEL_R | input | Connects the sensor or the reference to VSS at its bottom end, after the release delay set by DLY |"
line "| DLY0, DLY1 | input | Release delay of the select switches, 0 to 3 steps of about an eighth of a clock period |"
line "| CX | analog | Capacitor node, joined to the top ends of both resistors |"
line "| RSNS, RREF | analog | Bottom ends of the sensor and the reference |"
line "| HI, LO | output | High while CX is below 0.75 VDD or 0.25 VDD |"
line
line "## Operating conditions"
line
line "| Parameter | Range |"
line "|---|---|"
line "| Supply | 1.08 to 1.32 V |"
line "| Temperature | -40 to 125 C |"
line "| Sensor | 10 to 75 kOhm |"
line "| Reference | 20 kOhm, external |"
line "| Clock | 250 MHz |"
line
line "The sign-off corners are:"
line
line "| Corner | MOS | Supply | Temperature | Passives |"
line "|---|---|---|---|---|"
foreach table $corner_tables {
    set passives [expr {[dict exists $table res] ? [dict get $table res] : "typical"}]
    line "| [dict get $table name] | [dict get $table process] | [dict get $table vdd] V | [dict get $table temp] C | $passives |"
}
line
line "Every transistor figure below comes from $krait_run or $core_run. In each of those runs krait_core (both comparators and the switch network) is simulated from its extracted layout, and [series $schematic_cells] are schematics with estimated wire loads. Note that the netlist column of the sign-off's values.csv reads \"schematic\" for the rows of signoff/krait.toml, whereas the netlist of each run holds the extracted core. Model figures come from the `model` and `enob` benches of the same run of signoff/krait.toml."
line
line "## Ratio error"
line
line "The interval-ratio error is the error of the ratio of one sensor and one reference interval, timed from the comparator output edges, against Rsens/Rref. The limit is [format_number $limit_ratio 1]% at every corner ([format_number $limit_ratio_typ 1]% at tt, [format_number $limit_ratio_stretch 1]% as a stretch goal)."
line
set header "| Corner |"
set rule "|---|"
foreach rsens $resistances {
    append header " $rsens |"
    append rule "---|"
}
line $header
line $rule
foreach corner $corners {
    set row "| $corner |"
    foreach rsens $resistances {
        append row " [signed [dict get $ratio $corner $rsens] 3]% |"
    }
    line $row
}
line
line "!\[Interval-ratio error against Rsens\](ratio_error.png)"
line
line "Transistors with the extracted core, `ratio` bench of $krait_run."
line
line "The model is held to the transistors within [format_number $limit_model 1]% at each corner:"
line
line "| Corner | Rsens | Pin route ends, RSNS / RREF | Transistors | Model | Difference |"
line "|---|---|---|---|---|---|"
foreach corner $corners {
    foreach record [dict get $agreement $corner] {
        line "| $corner | [format_number [expr {[dict get $record rsens_ohm] / 1e3}] 0]k | [format_number [expr {[dict get $record c_pin_sensor_f] * 1e12}] 1] / [format_number [expr {[dict get $record c_pin_reference_f] * 1e12}] 1] pF | [signed [dict get $record transistor_error_pct] 3]% | [signed [dict get $record model_error_pct] 3]% | [signed [dict get $record difference_pct] 3]% |"
    }
}
line
line "Model against transistors with the extracted core, `model` bench of $krait_run."
line
line "## Count-ratio error"
line
line "The ratio of the sums COUNT_S and COUNT_R carries the clock's quantisation as well as the interval-ratio error. Over [llength $records] sensor values from [format_number [expr {[lindex $sensors 0] / 1e3}] 0] to [format_number [expr {[lindex $sensors end] / 1e3}] 0] kOhm the largest count-ratio error of the model at slow is [signed [dict get $count_worst count_ratio_error_pct] 3]%, at [format_number [expr {[dict get $count_worst rsens_ohm] / 1e3}] 1] kOhm."
line
line "!\[Count-ratio error against Rsens\](count_error.png)"
line
line "Model at slow, `enob` bench of $krait_run."
line
line "The k-th sensor and the k-th reference interval are both released (5k mod 8) eighths of a clock period after a rising clock edge. The half period comes from the falling clock edge and the rest from the release delay, so the eight intervals of each sum are spread over the clock period. The delay's steps are RC delays and not exact eighths, so the HI edge of an interval released with DLY = j lands e_j = d_j - d_0 - j T/8 off its eighth. Each sum is then less than 1 + 8 E / T counts from its edge-timed sum, where E is the spread of e_j over the four codes and T the clock period. The bound is one count with exact eighths, and no smaller one holds for the delays measured. The release delay at each DLY code, from the `model` bench's characterisation of $krait_run, and the bound of a sum are:"
line
line "| Corner | DLY = 0 | 1 | 2 | 3 | Bound of a sum |"
line "|---|---|---|---|---|---|"
foreach corner $corners {
    set row "| $corner |"
    foreach code {0 1 2 3} {
        append row " [format_number [dict get $parameters $corner release_$code] 2] ns |"
    }
    append row " [format_number [dict get $bounds $corner] 2] counts |"
    line $row
}
line
line "Two more conditions hold for the counts:"
line
line "- The half-period phases assume a clock of 50% duty. At 45/55 the four intervals released on the falling edge move by 0.2 ns, a twentieth of a count each."
line "- After FAULT, COUNT_S and COUNT_R hold the partial sums of the intervals completed before the fault, and must not be read as a result."
line
line "## Conversion, supply current and comparator delay"
line
line "We run the whole circuit, with the control logic in co-simulation, through one conversion with a 10 kOhm sensor at each corner. The supply current is averaged from start to DONE, and its limit of [format_number $limit_current 0] uA is set at tt. The conversion time is the time at which DONE is asserted, with start at 40 ns, and includes the 256-cycle wake-up. The count-ratio error at 10 kOhm is held to [format_number [own_limit count_ratio] 1]% at every corner, a row of the project's own and not a limit of the specification."
line
line "| Corner | Supply current | Conversion time | Interval-ratio error | Count-ratio error |"
line "|---|---|---|---|---|"
foreach corner $corners {
    set figures [dict get $conversion $corner]
    line "| $corner | [format_number [dict get $figures idd_ua] 1] uA | [format_number [dict get $figures t_done_us] 2] us | [format_number [dict get $figures ratio_error_pct] 3]% | [format_number [dict get $figures count_ratio_error_pct] 3]% |"
}
line
line "Transistors with the extracted core, `conversion` bench of $krait_run."
line
line "The comparator delay is taken at each threshold with the 10 kOhm slope. The limit is [format_number $limit_delay 0] ns at every corner."
line
line "| Corner | HI | LO | Worst, krait_core alone |"
line "|---|---|---|---|"
foreach corner $corners {
    set figures [dict get $delay $corner]
    line "| $corner | [format_number [dict get $figures d_hi_ns] 2] ns | [format_number [dict get $figures d_lo_ns] 2] ns | [format_number [dict get $figures core_ns] 2] ns |"
}
line
line "Transistors with the extracted core, `comparator` bench of $krait_run, and of $core_run for the last column."
line
line "## Power-down"
line
line "With EN low the bias and ladder are off, the ladder's bottom is held at VSS so both taps sit at 0 V, the T-switches' middle-node pull-ups lose their supply, and each comparator holds its summing node at VSS and its PMOS cascode bias at VDD, so HI and LO are low. The current is averaged over the last 100 us of 200 us after EN falls, and a row of the project's own holds it to [format_number [own_limit powerdown_current] 1] uA at every corner."
line
line "| Corner | Supply current | HI | LO |"
line "|---|---|---|---|"
foreach corner $corners {
    set figures [dict get $powerdown $corner]
    line "| $corner | [format_number [dict get $figures current_ua] 3] uA | [format_number [dict get $figures hi_off_mv] 2] mV | [format_number [dict get $figures lo_off_mv] 2] mV |"
}
line
line "Transistors with the extracted core, `powerdown` bench of $krait_run."
set over [list]
foreach corner $corners {
    if {[dict get $powerdown $corner current_ua] > [own_limit powerdown_current]} {
        lappend over $corner
    }
}
if {[llength $over]} {
    line
    line "The current is over the row's limit at [series $over], where the off leakage of the switch network sets it, and signoff/pending lists the row as open."
}
line
line "## Wake-up"
line
line "After EN rises the bias starts, the taps charge from 0 V and the comparators release their holds. With CX at 0 V, below both taps, HI and LO must both be high within the 256-cycle (1.02 us) wake-up that the control allows before its first precharge. The time given is the last instant after EN with HI or LO below VDD/2, from a supply ramped from 0 V and EN raised 250 ns later. A row of the project's own holds it to [format_number [own_limit wake] 0] ns at every corner, with typical and fast transistors at -40 C and 1.2 and 1.32 V, at 1.08 and 1.32 V with -40 and 125 C, and over 10 mismatch samples at tt, 1.2 V, -40 C."
line
line "| Corner | HI and LO high after EN |"
line "|---|---|"
foreach corner $corners {
    line "| $corner | [format_number [dict get $wake $corner wake_ns] 1] ns |"
}
line
lassign [lindex $wake_points 0] wake_worst wake_where
line "Over all [llength $wake_points] conditions the longest is [format_number $wake_worst 1] ns, at `$wake_where`. Transistors with the extracted core, `wake` bench of $krait_run."
if {[llength $wake_late]} {
    line
    line "HI or LO does not rise within the wake-up at [series [lmap where $wake_late {format "`%s`" $where}]]. A conversion started there ends in FAULT on the HI time-out with no interval measured, and signoff/pending lists the rows as open."
}
line
line "## Conversion time"
line
line "Over the sensor range the model at slow takes [format_number [lindex $times 0] 1] to [format_number [lindex $times end] 1] us for a conversion."
line
line "!\[Conversion time against Rsens\](conversion_time.png)"
line
line "Model at slow, `enob` bench of $krait_run."
line
line "## Resolution"
line
line "The resistance ENOB is log2 of the span over the square root of 12 times the rms error left after a best-fit line, taken over the [llength $records] sensor values above. The model runs eight intervals a phase, with counter quantisation and comparator noise. ngspice's devices are silent in a transient, so the comparator noise is an estimate from .noise."
line
line "| Figure | Value | Limit |"
line "|---|---|---|"
line "| ENOB | [format_number [dict get $enob bits] 2] bit | at least [format_number $limit_enob 1] bit ([format_number $limit_enob_stretch 1] bit stretch) |"
line "| RMS error after the best-fit line | [format_number $residual_rms 1] Ohm | |"
line "| Comparator noise, rms | [format_number [dict get $enob noise_mv] 2] mV | |"
line
line "Model at slow, with the comparator noise from .noise on transistors with the extracted core, `enob` bench of $krait_run."
line
line "At each corner over the same record and the whole circuit at 10 kOhm (`make resolution`, on $resolution_commit, $resolution_time):"
line
foreach table_line $resolution_table {
    line $table_line
}
line
line "## Faults"
line
line "FAULT ends a conversion with every switch off when HI is still high at the end of precharge (CX shorted), when an interval counts fewer than 8 cycles (sensor or reference shorted), or when HI or LO does not come within 2048 or 8192 cycles of a release. The LO time-out sets the largest resistance that converts. From the parameters characterised by the `model` bench of $krait_run, 8192 clock periods over C ln(1/k_lo) less the switch and routes give:"
line
line "| Corner | Open resistor detected above |"
line "|---|---|"
foreach corner {slow fast} {
    set values [dict get $parameters $corner]
    set open_ohm [expr {8192 * 4e-9 / ([dict get $values c_x] * log(1.0 / [dict get $values k_lo])) - [dict get $values r_switch_s] - 10.0}]
    line "| $corner | [format_number [expr {$open_ohm / 1e6}] 2] MOhm |"
}
line
line "## Integration"
line
line "The sensor and the reference are joined at their top ends to CX and at their bottom ends to RSNS and RREF. The figures above are taken with each connection modelled as a short on-die route of 5 Ohm with 0.1 pF at each end. Route resistance counts against the ratio error."
line
line "- Each route must carry at most 0.2 pF at each end."
line "- The routes to RSNS and RREF must be within 20 fF of each other, because the idle resistor's bottom node loads CX and their difference enters the ratio to first order."
line
line "## Layout"
line
line "krait_core, the drawn part of the macro, holds both comparators and the switch network. The comparator is drawn once and placed twice in the same orientation, and the sensor and reference T-switches are mirror images about the CX strap."
line
line "| Figure | Value |"
line "|---|---|"
line "| Area | [format_number $area 1] um2 |"
line "| DRC, kit deck | $layout_check(drc) |"
line "| LVS | $layout_check(lvs) |"
line
line "From $core_run."
line
line "!\[krait_core layout\](krait_core.png)"
line
line "The picture is drawn by `make layout-plot` from the GDS of `make layout`."

# Nothing in doc/ changes until every figure is in hand.
foreach plot $plots {
    file copy -force [file join $work $plot.png] [file join $doc $plot.png]
}
write_file [file join $doc datasheet.md] $md
puts "datasheet: wrote [file join $doc datasheet.md] and [join [lmap plot $plots {file join $doc $plot.png}] {, }]"
