source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc characterise::fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# SIGN-OFF ENVIRONMENT
# A command bench runs once for each corner, with its header, its netlist
# and a run folder of its own.
proc characterise::environment {} {
    global env
    set setting [dict create]
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
                        corner SIGNOFF_CORNER vdd SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set (run through signoff)"
        }
        dict set setting $key $env($name)
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $setting $key]]} {
            fail "[dict get $setting $key] is missing"
        }
    }
    if {![string is double -strict [dict get $setting vdd]]} {
        fail "SIGNOFF_VDD is '[dict get $setting vdd]'"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    dict set setting kit [file join $env(PDK_ROOT) ihp-sg13g2]
    file mkdir [dict get $setting dir]
    return $setting
}

# DECKS
# A bench deck is run with the sign-off's header and netlist in place of
# the schematics that it includes. krait_macro, which the netlist does not
# list, keeps its own wiring.
proc characterise::deck_body {path} {
    variable root
    set lines [split [records::read_text $path] "\n"]
    set body [list]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> include]} {
            set target [file normalize [file join [file dirname $path] $include]]
            if {$target eq [file join $root spice krait_macro.sp]} {
                foreach macro [split [records::read_text $target] "\n"] {
                    if {![regexp -nocase {^\s*\.include} $macro]} {
                        lappend body $macro
                    }
                }
                continue
            }
            if {[file dirname $target] eq [file join $root spice]} {
                continue
            }
            set line ".include $target"
        }
        lappend body $line
    }
    join $body "\n"
}

# One ngspice run in its own folder. Returns the path of its log, and fails
# on any error that ngspice reports.
proc characterise::run {setting name deck parameters} {
    lindex [run_all $setting [list [list $name $deck $parameters]]] 0
}

# Runs side by side, each a list of name, deck and parameters. Returns the
# path of each log, in the same order.
proc characterise::run_all {setting runs} {
    set folders [list]
    foreach run $runs {
        lassign $run name deck parameters
        lappend folders [list [prepare $setting $name $deck $parameters] run.sp]
    }
    set logs [list]
    foreach folder $folders result [ngspice::run_all $folders [dict get $setting kit]] {
        set folder [lindex $folder 0]
        lassign $result status log
        set errors [ngspice::errors $log]
        if {$status || [llength $errors]} {
            fail "ngspice failed in $folder/run.log: [join [lrange $errors 0 2] {; }]"
        }
        lappend logs [file join $folder run.log]
    }
    return $logs
}

proc characterise::prepare {setting name deck parameters} {
    set folder [file join [dict get $setting dir] $name]
    file delete -force $folder
    file mkdir $folder
    set stdcells [file join [dict get $setting kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

    set text [list "* $name at [dict get $setting corner]" \
                  ".include [dict get $setting header]" \
                  ".include [dict get $setting netlist]" \
                  ".include $stdcells"]
    # A deck's own .param is its default, so the run's values follow it.
    lappend text [deck_body $deck]
    foreach {parameter value} $parameters {
        lappend text ".param $parameter=$value"
    }
    lappend text ".end"
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $text "\n"]
    close $handle
    return $folder
}

proc characterise::figures {log names} {
    if {[catch {records::read_log $log $names} figures]} {
        fail $figures
    }
    return $figures
}

# BLOCK RUNS
# Comparator delays and thresholds at the 10 and 75 kOhm slopes, then the
# capacitance, switch resistances and leakage of the macro, and the release
# delay at each DLY code.
proc characterise::blocks {setting} {
    variable root
    set parameters [dict create]
    set comparator [file join $root bench model_comparator.sp]
    lassign [run_all $setting [list \
        [list comparator_10k $comparator {rsens 10k}] \
        [list comparator_75k $comparator {rsens 75k}] \
        [list loads [file join $root bench model_loads.sp] {}] \
        [list release [file join $root bench model_release.sp] {}]]] log_10k log_75k log_loads log_release

    set names {k_hi k_lo hi_delay_ns lo_delay_ns hi_slope_v_per_ns lo_slope_v_per_ns}
    foreach rsens {10k 75k} log [list $log_10k $log_75k] {
        set figures [figures $log $names]
        foreach side {hi lo} {
            dict set parameters ${side}_delay_$rsens [dict get $figures ${side}_delay_ns]
            dict set parameters ${side}_slope_$rsens [dict get $figures ${side}_slope_v_per_ns]
        }
        if {$rsens eq "10k"} {
            dict set parameters k_hi [dict get $figures k_hi]
            dict set parameters k_lo [dict get $figures k_lo]
        }
    }

    foreach log [list $log_loads $log_release] \
            names {{c_x c_idle i_leak r_precharge r_switch_s r_switch_r} {release_0 release_1 release_2 release_3}} {
        dict for {name value} [figures $log $names] {
            dict set parameters $name $value
        }
    }

    # The model solves each comparator's offset and fixed delay from the two
    # slopes, so the 10 kOhm slope must be the steeper.
    foreach side {hi lo} {
        set fast [dict get $parameters ${side}_slope_10k]
        set slow [dict get $parameters ${side}_slope_75k]
        if {$slow <= 0 || $fast <= $slow} {
            fail "$side slopes of $fast and $slow V/ns cannot separate offset and delay"
        }
    }
    return $parameters
}

# Comparator input noise at each trip point, over each comparator's band at
# the 10 and 75 kOhm slopes, which the block runs' delays and slopes set.
proc characterise::noise {setting parameters} {
    variable root
    set inputs [list]
    foreach side {hi lo} {
        foreach rsens {10k 75k} {
            foreach kind {delay slope} {
                lappend inputs ${side}_${kind}_$rsens [dict get $parameters ${side}_${kind}_$rsens]
            }
        }
    }
    set log [run $setting noise [file join $root bench model_noise.sp] $inputs]
    set names {hi_noise_10k hi_noise_75k lo_noise_10k lo_noise_75k}
    set figures [figures $log [lmap name $names {string cat $name _v}]]
    set noise [dict create]
    foreach name $names {
        dict set noise $name [dict get $figures ${name}_v]
    }
    return $noise
}

proc characterise::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle "$name $value"
    }
    close $handle
}

# MODEL RUNS
# The model and its bench are compiled into the run folder.
proc characterise::compile {setting top sources} {
    variable root
    set image [file join [dict get $setting dir] $top.vvp]
    set paths [list]
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        fail "iverilog failed for $top: $message"
    }
    return $image
}

# vvp -N turns $stop into a non-zero exit, and $fatal exits non-zero too.
# It runs at the lower priority of the characterisation runs.
proc characterise::simulate {image log args} {
    if {[catch {exec nice -n 10 vvp -N $image {*}$args > $log 2>@1}]} {
        fail "vvp failed (log in $log)"
    }
    return $log
}
