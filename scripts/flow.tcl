#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]
source [file join $root scripts records.tcl]

set work [file join $root build flow]
set flow_minutes 20
set session_minutes 5

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

if {![info exists env(FLOW_HOME)]} {
  set env(FLOW_HOME) /opt/orfs/flow
}
if {![file isfile [file join $env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME ($env(FLOW_HOME)) holds no OpenROAD-flow-scripts Makefile"
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 krait_control base]
set logs [file join $work logs ihp-sg13g2 krait_control base]
set libs [dict create \
  slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# The flow extracts with nominal rules. Capacitance is scaled to a little
# beyond the PDK's min and max OpenRCX rule sets (about 11% apart from nominal),
# worst with each Liberty corner, and resistance stays nominal.
set capacitance {slow 1.12 fast 0.88}

# Run a command under a time-out, its output in log. Returns its exit status.
proc run {minutes log args} {
  if {![catch {exec timeout -k 1m ${minutes}m {*}$args > $log 2>@1}]} {
    return 0
  }
  lassign $::errorCode kind pid status
  if {$kind ne "CHILDSTATUS"} {
    fail "[lindex $args 0] did not run: $::errorCode (log in $log)"
  }
  if {$status == 124} {
    fail "[lindex $args 0] ran past $minutes minutes (log in $log)"
  }
  return $status
}

proc read_text {path} {
  if {[catch {records::read_text $path} text]} {
    fail $text
  }
  return $text
}

# STOCK FLOW
# Every run starts from an empty work area, so that no figure comes from an
# earlier run. A make above this script would pass its own variables down
# (CORNER among them, which the flow reads), so its settings are dropped.
foreach folder {logs objects reports results timing} {
  file delete -force [file join $work $folder]
}
file mkdir $work
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
  unset -nocomplain env($name)
}

# Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb.
set env(TMPDIR) /tmp

set flow_log [file join $work flow.log]
if {[run $flow_minutes $flow_log make -C $env(FLOW_HOME) \
       DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]} {
  fail "the stock flow failed (log in $flow_log)"
}

# ROUTED TIMING
# One session for each corner, as sign-off loads them.
set timing [file join $work timing]
file mkdir $timing
set spef [read_text [file join $results 6_final.spef]]
set odb [file join $results 6_final.odb]
if {![file isfile $odb]} {
  fail "$odb is missing"
}

proc session {name body} {
  set script [file join $::timing $name.tcl]
  set handle [open $script w]
  puts $handle "if {\[catch {\n$body\n} message\]} {\n  puts stderr \$message\n  exit 1\n}"
  close $handle
  set log [file join $::timing $name.log]
  if {[run $::session_minutes $log openroad -no_init -no_splash -exit -threads 2 $script]} {
    fail "the $name session failed (log in $log)"
  }
  return [read_text $log]
}

set slack {}
foreach corner {slow fast} {
  set corner_spef [file join $timing $corner.spef]
  if {[catch {flow::scale_capacitance $spef [dict get $capacitance $corner]} text]} {
    fail "6_final.spef: $text"
  }
  set handle [open $corner_spef w]
  puts -nonewline $handle $text
  close $handle

  set text [session $corner [join [list \
    [list read_liberty [dict get $libs $corner]] \
    [list read_db $odb] \
    [list read_spef $corner_spef] \
    {set ::clock_tree_built 1} \
    [list source [file join $root flow krait_control.sdc]] \
    {set_propagated_clock [all_clocks]} \
    {report_worst_slack -max -digits 4} \
    {report_worst_slack -min -digits 4}] \n]]
  if {[catch {flow::worst_slack $text} value]} {
    fail "$corner corner: $value (log in [file join $timing $corner.log])"
  }
  dict set slack $corner $value
}

# VIOLATIONS
set route_log [file join $logs 5_2_route.log]
if {[catch {flow::route_violations [read_text $route_log]} drc]} {
  fail "$drc (log in $route_log)"
}
set text [session antennas [join [list [list read_db $odb] check_antennas] \n]]
if {[catch {flow::antenna_violations $text} antennas]} {
  fail "$antennas (log in [file join $timing antennas.log])"
}

puts "slack_slow_ns = [dict get $slack slow]"
puts "slack_fast_ns = [dict get $slack fast]"
puts "violations = [expr {$drc + $antennas}]"
