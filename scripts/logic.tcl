#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build logic]
file mkdir $build

# TESTBENCHES
# name, top module, sources, figure printed
set benches {
  {krait_control_tb {tests/logic/krait_control_tb.sv model/krait_model.sv rtl/krait_control.sv} failures}
  {krait_control_reset_tb {tests/logic/krait_control_reset_tb.sv rtl/krait_control.sv} unknown_outputs}
}

proc run_tool {log args} {
  if {[catch {exec {*}$args 2>@1} output]} {
    puts $output
    puts stderr "logic: [lindex $args 0] failed"
    return -code error
  }
  set handle [open $log w]
  puts $handle $output
  close $handle
  return $output
}

# Named testbenches only, when any are given.
set status 0
foreach bench $benches {
  lassign $bench top sources figure
  if {[llength $argv] && $top ni $argv} {
    continue
  }
  set image [file join $build $top.vvp]
  set paths {}
  foreach source $sources {
    lappend paths [file join $root $source]
  }

  if {[catch {run_tool [file join $build $top.compile.log] \
                iverilog -g2012 -Wall -s $top -o $image {*}$paths}]} {
    set status 1
    continue
  }

  # vvp -N turns a $stop into exit code 1, and $fatal exits non-zero too.
  if {[catch {run_tool [file join $build $top.log] vvp -N $image} output]} {
    set status 1
    continue
  }

  set found 0
  foreach line [split $output \n] {
    if {[regexp "^${figure} = (\\d+)\$" $line]} {
      puts $line
      set found 1
    } elseif {[string match "FAIL *" $line]} {
      puts $line
    }
  }
  if {!$found} {
    puts stderr "logic: $top printed no '$figure' line (log in $build/$top.log)"
    set status 1
  }
}

exit $status
