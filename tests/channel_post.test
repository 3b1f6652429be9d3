package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches channel_post.tcl]

set caseDir [file join [file dirname [info script]] cases channel_post]

proc margin {name} {
    return [format %.3f [expr {[edgeMargin [file join $::caseDir $name] 0.9] * 1e9}]]
}

test known-answer {an edge 3 ns after p2d falls} -body {
    margin one_edge.txt
} -result 3.000

test time-scale {the same edge with every time doubled gives twice the margin} -body {
    margin one_edge_slow.txt
} -result 6.000

test sample-on-threshold {an edge through a sample exactly at the threshold is kept} -body {
    margin edge_on_threshold.txt
} -result 3.000

test worst-first {two edges, the smaller margin first} -body {
    margin two_edges_small_first.txt
} -result 2.000

test worst-last {two edges, the smaller margin last} -body {
    margin two_edges_small_last.txt
} -result 2.000

test inside-p2 {an edge while p2d is high gives a negative margin} -body {
    margin edge_in_p2.txt
} -result -5.000

test missing-file {a missing file fails} -body {
    margin no_such_file.txt
} -returnCodes error -match glob -result {*no such file*}

test garbled {a garbled line fails} -body {
    margin garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test no-edges {a file with no level edge fails} -body {
    margin no_edges.txt
} -returnCodes error -match glob -result {*no level or decision edge*}

proc cpu {name} {
    return [format %.3f [cpuPerCycle [file join $::caseDir $name]]]
}

test cpu-known-answer {300 s over 100 cycles} -body {
    cpu log_300s_100.txt
} -result 3.000

test cpu-cycles-scale {the same time over twice the cycles gives half} -body {
    cpu log_300s_200.txt
} -result 1.500

test cpu-whole-seconds {ngspice prints whole seconds without a decimal point} -body {
    cpu log_759s_254.txt
} -result 2.988

test cpu-no-time {a log without the analysis time fails} -body {
    cpu log_no_time.txt
} -returnCodes error -match glob -result {*no transient analysis time*}

test cpu-no-cycles {a log without the cycle count fails} -body {
    cpu log_no_cycles.txt
} -returnCodes error -match glob -result {*no clock_cycles line*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
