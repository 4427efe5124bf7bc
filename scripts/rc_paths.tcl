source [file join [file dirname [info script]] records.tcl]

# Usage: tclsh scripts/rc_paths.tcl RUN LIMIT_OHM CORNER...
lassign $argv run limit
set names {r_sensor_path_ohm r_reference_path_ohm r_path_difference_ohm}
set status 0
foreach corner [lrange $argv 2 end] {
    set log [file join $run spec paths $corner run.log]
    if {[catch {records::read_log $log $names} figures]} {
        puts stderr "make rc-paths: $figures"
        set status 1
        continue
    }
    set line "$corner:"
    foreach name $names {
        append line [format " %s = %.3f" $name [dict get $figures $name]]
    }
    puts $line
    if {[dict get $figures r_path_difference_ohm] >= $limit} {
        puts stderr "make rc-paths: the paths differ by $limit Ohm or more at $corner"
        set status 1
    }
}
exit $status
