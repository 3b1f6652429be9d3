package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow flow.tcl]

set caseDir [file join [file dirname [info script]] cases flow]
set names {setup_slow hold_slow antenna_nets}

# TIMING REPORT
test timing-known {figures among other lines} -body {
    set figures [timingFigures "read_db x\nfigure setup_slow 296.4\nfigure hold_slow -0.25\nfigure antenna_nets 0\n" $names]
    list [dict get $figures setup_slow] [dict get $figures hold_slow] [dict get $figures antenna_nets]
} -result {296.4 -0.25 0}

test timing-missing {a corner left out fails} -body {
    timingFigures "figure setup_slow 296.4\nfigure antenna_nets 0\n" $names
} -returnCodes error -result {no hold_slow in the timing report}

test timing-garbled {a figure that is not a number fails} -body {
    timingFigures "figure setup_slow INF\nfigure hold_slow 0.3\nfigure antenna_nets 0\n" $names
} -returnCodes error -match glob -result {unparsed figure*}

test timing-untimed {the slack of no path fails} -body {
    timingFigures "figure setup_slow 1e+30\nfigure hold_slow 0.3\nfigure antenna_nets 0\n" $names
} -returnCodes error -match glob -result {no path timed*}

test timing-twice {a figure printed twice fails} -body {
    timingFigures "figure setup_slow 1\nfigure setup_slow 2\nfigure hold_slow 0.3\nfigure antenna_nets 0\n" $names
} -returnCodes error -result {setup_slow printed twice}

# ROUTING LOG
test route-converged {the last count is taken after a falling series} -body {
    routeViolations [file join $caseDir route_converged.log]
} -result 0

test route-left {the last count is taken after a rising series} -body {
    routeViolations [file join $caseDir route_left.log]
} -result 7

test route-no-count {a log without a count fails} -body {
    routeViolations [file join $caseDir route_no_count.log]
} -returnCodes error -match glob -result {no violation count*}

test route-missing {a missing log fails} -body {
    routeViolations [file join $caseDir no_such.log]
} -returnCodes error -match glob -result {*no such file*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
