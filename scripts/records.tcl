namespace eval records {}

proc records::fail {message} {
    return -code error -errorcode {RECORDS} $message
}

proc records::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc records::number {path where text} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        fail "$path: '$text' is not a number ($where)"
    }
    return [expr {double($text)}]
}

# CSV
# Plain comma-separated lines with a fixed header. No field may hold a comma or a quote.
proc records::read_csv {path columns} {
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    set header [string trim [lindex $lines 0]]
    if {$header ne [join $columns ,]} {
        fail "$path: header is '$header', expected '[join $columns ,]'"
    }
    set rows [list]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        if {[string first \" $line] >= 0} {
            fail "$path line $number: quoted fields are not read"
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: [llength $fields] fields where [llength $columns] are expected"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path has no rows"
    }
    return $rows
}

# Every column of a record file is a number.
proc records::read_numbers {path columns} {
    set rows [list]
    set number 1
    foreach row [read_csv $path $columns] {
        incr number
        foreach column $columns {
            dict set row $column [number $path "line $number, $column" [dict get $row $column]]
        }
        lappend rows $row
    }
    return $rows
}

# SIGN-OFF VALUES
proc records::read_values {path} {
    read_csv $path {row where value unit netlist}
}

proc records::value {values path row where} {
    set found [list]
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry where] eq $where} {
            lappend found [dict get $entry value]
        }
    }
    if {[llength $found] != 1} {
        fail "$path: [llength $found] values of $row at '$where', expected one"
    }
    number $path "$row at '$where'" [lindex $found 0]
}

proc records::places {values row} {
    set places [list]
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            lappend places [dict get $entry where]
        }
    }
    return $places
}

# "tt rsens=10k sample 7" runs in the folder tt_rsens_10k_sample_7.
proc records::point {where} {
    string map {" " _ = _} $where
}

# RUN LOGS
# Figures printed as "name = value". A name printed twice with two values is refused.
proc records::read_log {path names} {
    set text [read_text $path]
    set figures [dict create]
    foreach name $names {
        set values [list]
        foreach {line value} [regexp -all -inline -line "^\\s*${name}\\s*=\\s*(\\S*)" $text] {
            lappend values [number $path $name $value]
        }
        if {![llength $values]} {
            fail "$path: no $name"
        }
        if {[llength [lsort -unique -real $values]] > 1} {
            fail "$path: $name is printed with different values ([join $values {, }])"
        }
        dict set figures $name [lindex $values 0]
    }
    return $figures
}

# CONFIGURATION
# The [[KIND]] tables of a sign-off file, each a dict of its plain keys.
# Arrays and inline tables are kept as written.
proc records::read_tables {path kind} {
    set tables [list]
    set current ""
    set inside 0
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path line $number: '$line' is not KEY = VALUE"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc records::limit {tables path row} {
    foreach table $tables {
        if {[dict exists $table name] && [dict get $table name] eq $row} {
            foreach bound {max min} {
                if {[dict exists $table $bound]} {
                    return [list $bound [number $path "$bound of $row" [dict get $table $bound]]]
                }
            }
            fail "$path: $row has no limit"
        }
    }
    fail "$path: no row $row"
}

# REPORT
# The sign-off report is JSON written one key a line, so its few top-level
# keys are read by pattern.
proc records::read_report {path} {
    set text [read_text $path]
    if {![regexp {"verdict":\s*"([A-Z]+)"} $text -> verdict]} {
        fail "$path: no verdict"
    }
    set report [dict create verdict $verdict]
    if {[regexp {"figures":\s*\{([^\}]*)\}} $text -> block]} {
        foreach {line name value} [regexp -all -inline {"([^"]+)":\s*([^,\s]+)} $block] {
            dict set report figures $name [number $path $name $value]
        }
    }
    foreach check {drc lvs} {
        set pattern [string map [list CHECK $check] {"CHECK":\s*\{\s*"status":\s*"(\w+)"}]
        if {[regexp $pattern $text -> status]} {
            dict set report $check $status
        }
    }
    return $report
}

# SUMMARIES
# The entry whose field lies furthest from zero. The first wins a tie.
proc records::worst {rows field} {
    set best ""
    foreach row $rows {
        if {$best eq "" || abs([dict get $row $field]) > abs([dict get $best $field])} {
            set best $row
        }
    }
    if {$best eq ""} {
        fail "no values of $field"
    }
    return $best
}

proc records::rms {rows field} {
    if {![llength $rows]} {
        fail "no values of $field"
    }
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [dict get $row $field] ** 2}]
    }
    expr {sqrt($sum / [llength $rows])}
}

# BOUND OF A PHASE SUM
# The k-th interval of a phase is released (5k mod 8) T/8 late, half a
# period from the falling edge and the rest from the delay d_j of DLY code
# j, so its HI edge lands e_j = d_j - d_0 - j T/8 off its eighth. All eight
# intervals have one length L, and each counts one more than floor(L/T)
# when its HI edge lies within frac(L/T) before a clock edge, so the sum is
# off by the number of HI edges in an arc of that length less 8 frac(L/T).
# Exact eighths put that within one count for any arc, and shifts of e_j
# only stretch or shrink the arc by E = max(e) - min(e), so the error stays
# under 1 + 8 E / T periods. No smaller bound holds: each code has two edges
# half a period apart, and an arc from an edge of the code with the largest
# e to one with the smallest comes as close to it as wanted. A uniform step
# s gives E = 3 |s - T/8|.
proc records::phase_bound {delays period} {
    if {[llength $delays] != 4} {
        fail "release delays '$delays': expected one for each DLY code 0 to 3"
    }
    foreach delay $delays {
        if {![string is double -strict $delay] || ![string is double -strict $period] || $period <= 0} {
            fail "release delays '$delays' over a period of '$period' are not numbers"
        }
    }
    set errors [list]
    foreach delay $delays code {0 1 2 3} {
        lappend errors [expr {$delay - [lindex $delays 0] - $code * $period / 8.0}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
    expr {1.0 + 8.0 * $spread / $period}
}

# 10k, 1.5meg and 470 as ohms
proc records::ohms {text} {
    if {![regexp -nocase {^([0-9.]+)(k|meg)?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        fail "'$text' is not a resistance"
    }
    set scale [dict get {"" 1 k 1e3 meg 1e6} [string tolower $suffix]]
    expr {$mantissa * $scale}
}
