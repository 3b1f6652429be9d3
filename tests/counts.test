package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases counts]

# Each row of patterns.txt holds the pins for one microsecond: upper, lower and done as
# numbers, driven at the row's high and low levels. benches/counts.ctl reads every row in
# the middle of its microsecond, against half of a 1.8 V supply.
proc patterns {} {
    set f [open [file join $::caseDir patterns.txt]]
    set rows {}
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    close $f
    return $rows
}

# The pins of a row as pin and level pairs, in two's complement
proc pins {row} {
    lassign $row upper lower done high low
    set levels {}
    for {set bit 0} {$bit < 12} {incr bit} {
        lappend levels u$bit [expr {(($upper & 0xfff) >> $bit) & 1 ? $high : $low}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend levels l$bit [expr {(($lower & 0x3f) >> $bit) & 1 ? $high : $low}]
    }
    lappend levels done [expr {$done ? $high : $low}]
    return $levels
}

# Writes and runs a deck that drives the rows and reads each one at the given times.
# A pin in leave is not driven, and exists in no vector.
proc readings {times {leave {}}} {
    set rows [patterns]
    set waves {}
    set index 0
    foreach row $rows {
        foreach {pin level} [pins $row] {
            set start [expr {$index == 0 ? 0 : $index + 0.001}]
            dict lappend waves $pin "${start}u $level [expr {$index + 1}]u $level"
        }
        incr index
    }

    set deck [list "* counts.ctl on known pins" "vdd vdd 0 1.8" "rvdd vdd 0 1k"]
    dict for {pin points} $waves {
        if {$pin in $leave} continue
        lappend deck "v$pin $pin 0 pwl([join $points])" "r$pin $pin 0 1k"
    }
    lappend deck .control "set num_threads=1" "tran 10n [llength $rows]u" \
        "let half = vecmax(v(vdd)) / 2"
    set reading 0
    foreach time $times {
        lappend deck "let at = $time" "source [file join $::root benches counts.ctl]" \
            "echo \"reading $reading = \$&upper \$&lower \$&done_level\""
        incr reading
    }
    lappend deck .endc .end
    set output [run_deck counts counts $deck]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^reading (\d+) = (\S+) (\S+) (\S+)$} $line -> index upper lower done]} {
            lappend result [list [expr {int($upper)}] [expr {int($lower)}] [expr {$done > 0.9}]]
        }
    }
    return $result
}

proc middles {} {
    set times {}
    for {set index 0} {$index < [llength [patterns]]} {incr index} {
        lappend times [expr {($index + 0.5) * 1e-6}]
    }
    return $times
}

test known-patterns {every row reads back, sign bits and done low included} -body {
    readings [middles]
} -result {{5 3 1} {-3 -1 1} {2047 31 1} {-2048 -32 1} {0 0 0} {1 -2 1} {-1366 21 1}}

test reading-order {the same rows read in the other order} -body {
    readings [lreverse [middles]]
} -result {{-1366 21 1} {1 -2 1} {0 0 0} {-2048 -32 1} {2047 31 1} {-3 -1 1} {5 3 1}}

test missing-bit {a reading without u3 is not done} -body {
    lindex [readings [lrange [middles] 0 1] u3] end 2
} -result 0

test missing-sign {a reading without l5 is not done} -body {
    lindex [readings [lrange [middles] 0 1] l5] end 2
} -result 0

test missing-done {a reading without done is not done} -body {
    lindex [readings [lrange [middles] 0 1] done] end 2
} -result 0

test after-the-run {a reading past the end of the run is not done, after good ones} -body {
    lmap reading [readings [list 0.5e-6 1.5e-6 20e-6]] { lindex $reading 2 }
} -result {1 1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
