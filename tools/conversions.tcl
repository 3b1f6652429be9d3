#!/usr/bin/env tclsh
# Usage: tclsh tools/conversions.tcl [corner]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set folder build/signoff/cicstep.sim.conv_short/spec/conv_short/$corner
set log $folder/conv_short.log
set inputs {0 600 -600}

# RUN
# signoff prints its figures only at the end, so the sequencer's own line for each run is
# taken from the channel deck's log as it appears. ngspice's progress lines end in a
# carriage return, so a line of the sequencer may follow one on the same line.
puts "short conversions of 0, +0.6 and -0.6 V and the short test mode on transistors at $corner,\
  after the block decks and before the model (about 14 CPU-minutes at tt)"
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
    set lines [regexp -all -inline {run done at [^\r\n]*} [read $handle]]
    close $handle
    foreach line [lrange $lines $shown end] {
      set run [expr {$shown < 3 ? "conversion [expr {$shown + 1}] of 3" : "test mode"}]
      puts "  [expr {[clock seconds] - $began}] s: $run, $line"
      incr shown
    }
  }
  after 2000
}
fconfigure $sim -blocking 1
if {[catch {close $sim}]} {
  puts $output
  puts stderr "the conversion run failed; see $folder"
  exit 1
}

# TABLE
# The deck's figures come from its own log, the agreement from the bench's output.
proc figures {path} {
  set figures [dict create]
  set handle [open $path]
  foreach line [split [read $handle] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
      dict set figures $key $value
    }
  }
  close $handle
  return $figures
}

set figures [dict merge [figures $log] [figures $folder/command.log]]
foreach key {upper_0 lower_0 upper_1 lower_1 upper_2 lower_2 zero_mv positive_mv negative_mv} {
  if {![dict exists $figures $key]} {
    puts stderr "the run printed no $key; see $log"
    exit 1
  }
}

# The deck's own results: the zero-input result, then the others with it subtracted
puts ""
puts [format "%10s %8s %8s %12s %12s" "input mV" Qupper Qlower "result mV" "error mV"]
foreach index {0 1 2} input $inputs key {zero_mv positive_mv negative_mv} {
  set result [dict get $figures $key]
  puts [format "%10d %8d %8d %12.3f %12.3f" $input [expr {int([dict get $figures upper_$index])}] \
    [expr {int([dict get $figures lower_$index])}] $result [expr {$result - $input}]]
}
puts ""
puts "result = (Qupper + 0.125 Qlower) 0.8 V / 64, after the zero-input result at +-0.6 V"
foreach {row key limit} {
  conv_short error_mv "5 mV"
  agree_conv conv_lsb "1 LSB"
  agree_tm tm_counts "2 counts"
  testmode_count count_error "2 counts"
} {
  if {[dict exists $figures $key]} {
    puts "row $row: $key = [dict get $figures $key] (limit $limit)"
  }
}
if {[dict exists $figures count] && [dict exists $figures count_capacitors]} {
  puts "test-mode count [expr {int([dict get $figures count])}] against 128 K = [dict get $figures count_capacitors]"
}
puts "run time [expr {[clock seconds] - $began}] s; logs in $folder"
