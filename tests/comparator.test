package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases comparator]
set work [file join $root build tests comparator]
file mkdir $work

# The control lines of benches/comparator.sp that start with save or compose
proc deck_control {} {
    set f [open [file join $::root benches comparator.sp]]
    set lines [regexp -all -inline -line {^(?:save|compose) .*$} [read $f]]
    close $f
    return $lines
}

# A PWL source from a list of time (ns) and voltage pairs
proc pwl_line {name node points} {
    return "$name $node 0 pwl([join [lmap {time level} $points {list [format %.1fn $time] $level}]])"
}

# Runs benches/comparator.ctl, or a patched copy, on the outputs and inputs of a case with
# the deck's save line and expected decisions, and returns its five figures. The clock is
# the deck's, rising from 200 ns every 1 us through half the supply 0.1 ns into a 0.2 ns
# edge, and each output moves in 0.1 ns at its delay after that crossing and falls with the
# clock. The run writes its points on the 0.1 ns grid of the step (interp), where every
# corner of the case lies, so the last point away from a decision is known exactly.
proc comparator {case {patch {}} {stop 14.2u}} {
    if {[info exists ::figures($case,$patch,$stop)]} { return $::figures($case,$patch,$stop) }
    set ctl [file join $::root benches comparator.ctl]
    set name $case
    if {$stop ne "14.2u"} { append name .$stop }
    if {$patch ne ""} {
        set ctl [file join $::work [file rootname $patch].ctl]
        exec patch -s -o $ctl [file join $::root benches comparator.ctl] [file join $::caseDir $patch]
        set name $case.[file rootname $patch]
    }

    set waves {d {0 0} db {0 0} inp {0 0.8} inn {0 0.8}}
    set edge 0
    set driven {}
    foreach line [split [case_text comparator $case.txt] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq "bump"} {
            lassign $line - node bump_edge step width
            set start [expr {1000 * $bump_edge + 201.1}]
            set high [expr {0.8 + $step / 1000.0}]
            dict lappend waves $node $start 0.8 [expr {$start + 0.1}] $high \
                [expr {$start + $width}] $high [expr {$start + $width + 0.1}] 0.8
            continue
        }
        lassign $line d db delay
        set start [expr {1000 * $edge + 200.1 + $delay}]
        set fall [expr {1000 * $edge + 700.2}]
        foreach output {d db} level [list $d $db] {
            if {$level eq "-"} continue
            lappend driven $output
            if {$level} {
                dict lappend waves $output $start 0 [expr {$start + 0.1}] 1.8 $fall 1.8 \
                    [expr {$fall + 0.1}] 0
            }
        }
        incr edge
    }

    foreach node {inp inn} {
        set points [lsort -real -stride 2 [lrange [dict get $waves $node] 2 end]]
        dict set waves $node [list 0 0.8 {*}$points]
    }

    set deck [list "* comparator.ctl on $case" ".options interp" "vdd vdd 0 1.8" "iload vdd 0 2u" \
        "vclk clk 0 pulse(0 1.8 0.2u 0.2n 0.2n 0.5u 1u)" "vsinp sinp 0 0.8" "vsinn sinn 0 0.8"]
    dict for {node points} $waves {
        if {$node in {inp inn} || $node in $driven} { lappend deck [pwl_line v$node $node $points] }
    }
    lappend deck .control {*}[deck_control] "tran 0.1n $stop" "source $ctl" .endc .end
    set output [run_deck comparator $name $deck]
    set ::figures($case,$patch,$stop) [printed_figures $output {tdec_ns errors kick_mv kick_cm_fc idd_ua} %.4g]
    return $::figures($case,$patch,$stop)
}

# KNOWN DECISIONS
# d follows the deck's expected decisions, and the slowest of the 1 mV decisions on which d
# rises is 1.3 ns at edge 3; the 2.5 ns of edge 4 is a large step and is not judged. On the
# 1 mV edges 3 and 6 inp steps up by 3 mV for 10 ns and inn by 5 mV for 4 ns, so the
# kickback is 5 mV and the larger common-mode charge 3 mV * 10 ns / 2 / 5 kohm = 3 fC; the
# 20 mV step of edge 2 is not judged. The supply gives 2 uA.
test good {every decision right} -body {
    lreplace [comparator good] 3 3
} -result {1.3 0 5 2}

# ngspice's integ is not an exact trapezoid sum on the 0.1 ns points, and reads 2.993 fC.
test good-charge {the larger common-mode charge within 1%} -body {
    set charge [lindex [comparator good] 3]
    expr {[string is double -strict $charge] && abs($charge / 3.0 - 1) < 0.01}
} -result 1

test slow-last {the slowest decision, 1.6 ns, after the 1.3 ns one} -body {
    lindex [comparator slow_last] 0
} -result 1.6

# Edges 5 and 10 decide the wrong way, and at edge 8 db stays low beside a low d.
test wrong {three wrong states} -body {
    lrange [comparator wrong] 0 1
} -result {1.3 3}

# MISSING INPUTS
test no-d {no d gives no decision figures} -body {
    lrange [comparator no_d] 0 3
} -result {missing missing missing missing}

test short-run {a run that ends before the last clock edge gives no decision figures} -body {
    lrange [comparator good {} 13.15u] 0 3
} -result {missing missing missing missing}

test short-run-current {a run that ends at 13.15 us gives no current} -body {
    lindex [comparator good {} 13.15u] 4
} -result missing

# PLANTED BUGS
test bug-error-sense {wrong decisions counted with the sense swapped are caught} -body {
    lindex [comparator good error_sense.patch] 1
} -result 14

# Where d stays low no point is away from the decision, so the swapped sign reads the time
# of the last clock edge, 13200.1 ns.
test bug-decision-sign {a decision time taken the wrong way round is caught} -body {
    lindex [comparator good decision_sign.patch] 0
} -result 1.32e+04

# The 3 mV bump of inp is the larger peak once the 5 mV of inn loses its sign.
test bug-kick-sign {the negative kickback peak read without its sign is caught} -body {
    lindex [comparator good kick_sign.patch] 2
} -result 3

test bug-current-sign {a supply current without its minus sign is caught} -body {
    lindex [comparator good current_sign.patch] 4
} -result -2

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
