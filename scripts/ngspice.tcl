namespace eval ngspice {}

# Batch runs side by side, each a list of FOLDER and DECK. Returns the
# status and log of each, in the same order. The runs share the one core
# that the sign-off gives a command bench, so they run at a lower priority
# than its own runs and leave the cores to the long conversion runs.
proc ngspice::run_all {runs kit} {
    variable finished
    set pipes [list]
    foreach run $runs {
        lassign $run folder deck
        write_init $folder $kit
        set pipe [open |[list sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' PDK=ihp-sg13g2 nice -n 10 ngspice -b '$deck' > run.log 2>&1"] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list ngspice::collect $pipe]
        lappend pipes $pipe
    }
    set results [list]
    foreach pipe $pipes run $runs {
        while {![info exists finished($pipe)]} {
            vwait ngspice::finished($pipe)
        }
        set status $finished($pipe)
        unset finished($pipe)
        set handle [open [file join [lindex $run 0] run.log]]
        lappend results [list $status [read $handle]]
        close $handle
    }
    return $results
}

proc ngspice::collect {pipe} {
    variable finished
    read $pipe
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set finished($pipe) [catch {close $pipe}]
    }
}

proc ngspice::write_init {folder kit} {
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach osdi [lsort [glob -nocomplain [file join $kit libs.tech ngspice osdi *.osdi]]] {
        lappend init "osdi $osdi"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $init "\n"]
    close $handle
}

# One batch run of DECK in FOLDER, with the kit's start-up file beside it.
# Returns the exit status and the log. ngspice reads .spiceinit from
# SPICE_USERINIT_DIR, so every run folder gets its own.
proc ngspice::run {folder deck kit} {
    global env
    write_init $folder $kit

    set env(SPICE_USERINIT_DIR) $folder
    set env(PDK) ihp-sg13g2
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > run.log 2>&1"}]
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    return [list $status $log]
}

# Error lines of a log. A failed measure is an error unless the deck itself
# reports an incomplete conversion, as a faulted one is.
proc ngspice::errors {log} {
    set incomplete [regexp -line {^conversion did not complete} $log]
    set errors [list]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted} $line]
                && !($incomplete && [regexp -nocase {^\s*error: measure} $line])} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}
