set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]
set cases [file join $root tests cases flow]
set failures 0

proc text_of {name} {
  set handle [open [file join $::cases $name]]
  set text [read $handle]
  close $handle
  return $text
}

proc equal {name got expected} {
  global failures
  if {$got != $expected} {
    puts "FAIL $name: got '$got', expected '$expected'"
    incr failures
  }
}

proc refuses {name script pattern} {
  global failures
  if {![catch {uplevel 1 $script} message]} {
    puts "FAIL $name: accepted"
    incr failures
  } elseif {![string match $pattern $message]} {
    puts "FAIL $name: message '$message'"
    incr failures
  }
}

# WORST SLACK
equal "session log" [flow::worst_slack [text_of slow.log]] 0.2213
equal "setup worse, printed first" [flow::worst_slack "worst slack max -0.1\nworst slack min 0.2"] -0.1
equal "setup worse, printed last" [flow::worst_slack "worst slack min 0.2\nworst slack max -0.1"] -0.1
equal "hold worse, printed first" [flow::worst_slack "worst slack min -0.1\nworst slack max 0.2"] -0.1
equal "hold worse, printed last" [flow::worst_slack "worst slack max 0.2\nworst slack min -0.1"] -0.1
refuses "no hold line" {flow::worst_slack "worst slack max 0.2"} "*worst slack min*"
refuses "empty log" {flow::worst_slack ""} "*worst slack max*"
refuses "no constrained path" {flow::worst_slack [text_of unconstrained.log]} "*INF*"
refuses "printed twice" {flow::worst_slack "worst slack max 0.2\nworst slack min 0.1\nworst slack max 0.3"} "*twice*"

# ROUTER AND ANTENNAS
equal "last router pass" [flow::route_violations [text_of route.log]] 3
refuses "router line cut short" {flow::route_violations [text_of route_garbled.log]} "*unreadable*"
refuses "no router line" {flow::route_violations [text_of antennas.log]} "*Number of violations*"
equal "antenna nets" [flow::antenna_violations [text_of antennas.log]] 2
refuses "no antenna line" {flow::antenna_violations [text_of route.log]} "*net violations*"
refuses "antenna count garbled" {flow::antenna_violations "\[INFO ANT-0002\] Found many net violations."} "*unreadable*"

# PARASITICS
equal "capacitance unit" [regexp -line -inline {^\*C_UNIT.*$} [flow::scale_capacitance [text_of spef_head.spef] 1.12]] {{*C_UNIT 1.12 PF}}
refuses "no capacitance unit" {flow::scale_capacitance "*SPEF \"ieee 1481-1999\"" 1.12} "*C_UNIT*"

if {$failures} {
  puts "flow_test: $failures failed"
  exit 1
}
puts "flow_test: pass"
