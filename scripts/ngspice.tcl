namespace eval ngspice {}

# One batch run of DECK in FOLDER, with the kit's start-up file beside it.
# Returns the exit status and the log. ngspice reads .spiceinit from
# SPICE_USERINIT_DIR, so every run folder gets its own.
proc ngspice::run {folder deck kit} {
    global env
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach osdi [lsort [glob -nocomplain [file join $kit libs.tech ngspice osdi *.osdi]]] {
        lappend init "osdi $osdi"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $init "\n"]
    close $handle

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
