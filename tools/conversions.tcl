#!/usr/bin/env tclsh
# Usage: tclsh tools/conversions.tcl [corner]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set log build/signoff/cicstep.sim.conv_short/spec/conv_short/$corner/run.log
set inputs {0 600 -600}

# RUN
# signoff prints its figures only at the end, so the sequencer's own line for each run is
# taken from the simulator's log as it appears.
puts "short conversions of 0, +0.6 and -0.6 V on transistors at $corner (about 16 CPU-minutes at tt)"
set began [clock seconds]
file delete -force $log
set sim [open "|signoff sim signoff/cicstep.toml conv_short --corner $corner 2>@1" r]
fconfigure $sim -blocking 0
set output ""
set shown 0
while {1} {
  append output [read $sim]
  if {[eof $sim]} break
  if {[file exists $log]} {
    set handle [open $log]
    set lines [regexp -all -inline -line {^run done at .*$} [read $handle]]
    close $handle
    foreach line [lrange $lines $shown end] {
      puts "  [expr {[clock seconds] - $began}] s: conversion [expr {$shown + 1}] of 3, $line"
      incr shown
    }
  }
  after 2000
}
fconfigure $sim -blocking 1
if {[catch {close $sim}]} {
  puts $output
  puts stderr "the conversion run failed; see $log"
  exit 1
}

# TABLE
set figures [dict create]
set handle [open $log]
foreach line [split [read $handle] \n] {
  if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
    dict set figures $key $value
  }
}
close $handle
foreach index {0 1 2} {
  foreach key [list upper_$index lower_$index] {
    if {![dict exists $figures $key]} {
      puts stderr "the run printed no $key; see $log"
      exit 1
    }
  }
}

set zero [expr {([dict get $figures upper_0] + 0.125 * [dict get $figures lower_0]) * 800.0 / 64}]
puts ""
puts [format "%10s %8s %8s %12s %12s" "input mV" Qupper Qlower "result mV" "error mV"]
foreach index {0 1 2} input $inputs {
  set upper [dict get $figures upper_$index]
  set lower [dict get $figures lower_$index]
  set result [expr {($upper + 0.125 * $lower) * 800.0 / 64}]
  set error [expr {$index ? $result - $zero - $input : $result - $input}]
  puts [format "%10d %8d %8d %12.3f %12.3f" $input [expr {int($upper)}] [expr {int($lower)}] $result $error]
}
puts ""
puts "result = (Qupper + 0.125 Qlower) 0.8 V / 64; the errors at +-0.6 V are after the zero-input result"
if {[dict exists $figures error_mv]} {
  puts "row conv_short: error_mv = [dict get $figures error_mv] (limit 5 mV)"
}
puts "run time [expr {[clock seconds] - $began}] s; log in $log"
