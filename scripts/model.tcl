#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build model]
file mkdir $build

proc compile {top sources} {
  global root build
  set paths {}
  foreach source $sources {
    lappend paths [file join $root $source]
  }
  set image [file join $build $top.vvp]
  if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths 2>@1} output]} {
    puts $output
    puts stderr "model: iverilog failed on $top"
    exit 1
  }
  return $image
}

# Runs vvp and returns its exit code and output. The log is kept either way.
proc simulate {log image args} {
  set code 0
  if {[catch {exec vvp -N $image {*}$args 2>@1} output options]} {
    set code 1
    set status [dict get $options -errorcode]
    if {[lindex $status 0] eq "CHILDSTATUS"} {
      set code [lindex $status 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
  }
  set handle [open $log w]
  puts $handle $output
  close $handle
  return [list $code $output]
}

# The testbench's own failure count is folded into the total printed last.
proc show {output} {
  foreach line [split $output \n] {
    if {[string match {*$finish called*} $line] || [string match "failures = *" $line]
        || $line eq ""} {
      continue
    }
    puts $line
  }
}

set mode [expr {[llength $argv] ? [lindex $argv 0] : "bench"}]
set started [clock milliseconds]

switch -- $mode {
  bench {
    set image [compile krait_model_tb {tests/model/krait_model_tb.sv model/krait_model.sv}]

    lassign [simulate [file join $build krait_model_tb.log] $image \
               +krait_parameters=[file join $root tests model parameters.txt]] code output
    show $output
    set failures 0
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
      puts "FAIL: the testbench did not finish (exit $code, log in $build/krait_model_tb.log)"
      set failures 1
    } elseif {$code != 0} {
      puts "FAIL: vvp exited $code"
      incr failures
    }

    # An unknown name in the parameter file must stop the run.
    lassign [simulate [file join $build unknown_parameter.log] $image \
               +krait_parameters=[file join $root tests model unknown_parameter.txt]] code output
    if {$code != 0 && [regexp {unknown parameter c_extra} $output]} {
      puts [format "%-26s vvp exited %d on an unknown name" unknown_parameter $code]
    } else {
      puts "FAIL: unknown_parameter: vvp exited $code (log in $build/unknown_parameter.log)"
      incr failures
    }

    puts "failures = $failures"
    puts [format "elapsed = %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    exit [expr {$failures > 0}]
  }

  drift {
    set image [compile krait_drift_tb {tests/model/krait_drift_tb.sv model/krait_model.sv}]
    lassign [simulate [file join $build krait_drift_tb.log] $image] code output
    show $output
    puts [format "elapsed = %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$code != 0 || ![regexp -line {^drift_ratio_change S R R S = } $output]} {
      puts stderr "model: the drift run did not complete (log in $build/krait_drift_tb.log)"
      exit 1
    }
  }

  default {
    puts stderr "usage: model.tcl \[bench|drift\]"
    exit 2
  }
}
