namespace eval flow {}

# The worse of the setup and hold slack that report_worst_slack -max and -min
# printed in one session. Both must be there and be numbers.
proc flow::worst_slack {text} {
  set found {}
  foreach line [split $text \n] {
    if {![regexp {^worst slack (max|min) (\S+)\s*$} $line -> side value]} {
      continue
    }
    if {[dict exists $found $side]} {
      error "report_worst_slack -$side was printed twice"
    }
    if {![regexp {^-?\d+(\.\d+)?$} $value]} {
      error "report_worst_slack -$side printed '$value', which is no slack"
    }
    dict set found $side $value
  }
  foreach side {max min} {
    if {![dict exists $found $side]} {
      error "no 'worst slack $side' line"
    }
  }
  return [expr {min([dict get $found max], [dict get $found min])}]
}

# Violations left by the last pass of the detailed router.
proc flow::route_violations {text} {
  set count ""
  foreach line [split $text \n] {
    if {[string match {*DRT-0199*} $line]} {
      if {![regexp {DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> count]} {
        error "unreadable router line '[string trim $line]'"
      }
    }
  }
  if {$count eq ""} {
    error "no 'Number of violations' line from the detailed router"
  }
  return $count
}

# Nets that check_antennas found in violation, from its last report.
proc flow::antenna_violations {text} {
  set count ""
  foreach line [split $text \n] {
    if {[string match {*ANT-0002*} $line]} {
      if {![regexp {ANT-0002\] Found (\d+) net violations\.\s*$} $line -> count]} {
        error "unreadable antenna line '[string trim $line]'"
      }
    }
  }
  if {$count eq ""} {
    error "no 'net violations' line from check_antennas"
  }
  return $count
}

# SPEF text with every capacitance scaled by factor.
proc flow::scale_capacitance {text factor} {
  if {![regsub -line {^\*C_UNIT 1 PF$} $text "*C_UNIT $factor PF" text]} {
    error "the SPEF has no '*C_UNIT 1 PF' line"
  }
  return $text
}
