package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases phasegen]
set work [file join $root build tests phasegen]
file mkdir $work

# The signals of a case file as a dict of signal and {level crossings}. A case is read on
# top of good.txt, and a line holding only a name leaves that signal out.
proc signals {case} {
    set result {}
    foreach name [list good $case] {
        foreach line [split [case_text phasegen $name.txt] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[llength $line] == 1} {
                dict unset result [lindex $line 0]
            } else {
                dict set result [lindex $line 0] [lrange $line 1 end]
            }
        }
    }
    return $result
}

# The save line of benches/phasegen.sp
proc deck_save {} {
    set f [open [file join $::root benches phasegen.sp]]
    regexp -line {^save .*$} [read $f] line
    close $f
    return $line
}

# A full-swing PWL source for a signal, each edge a ramp centred on its crossing
proc source_line {name wave} {
    set crossings [lassign $wave level]
    set points [list 0 [expr {1.8 * $level}]]
    foreach crossing $crossings {
        lassign [split $crossing /] time length
        if {$length eq ""} { set length 2 }
        lappend points [expr {$time - $length / 2.0}]n [expr {1.8 * $level}]
        set level [expr {1 - $level}]
        lappend points [expr {$time + $length / 2.0}]n [expr {1.8 * $level}]
    }
    return "v$name $name 0 pwl([join $points])"
}

# Runs benches/phasegen.ctl, or a patched copy, on the case's signals with the deck's own
# save line, a 1.8 V supply and 1.5 uA from vpg, and returns the deck's seven figures.
# The run writes its points on the 1 ns grid of the step (interp), where every edge of the
# cases starts and ends, so the states counted point by point are known exactly.
proc phasegen {case {patch {}} {stop 6.05u}} {
    set ctl [file join $::root benches phasegen.ctl]
    set name $case
    if {$stop ne "6.05u"} { append name .$stop }
    if {$patch ne ""} {
        set ctl [file join $::work [file rootname $patch].ctl]
        exec patch -s -o $ctl [file join $::root benches phasegen.ctl] [file join $::caseDir $patch]
        set name $case.[file rootname $patch]
    }
    set deck [list "* phasegen.ctl on $case" ".options interp" "vvdd vdd 0 1.8" \
        "vpg vddpg 0 1.8" "ipg vddpg 0 1.5u"]
    dict for {signal wave} [signals $case] { lappend deck [source_line $signal $wave] }
    lappend deck .control [deck_save] "tran 1n $stop" "source $ctl" .endc .end
    set output [run_deck phasegen $name $deck]
    return [printed_figures $output {gap_ns bp_delay_ns ctl_margin_ns bank_wrong_states edge_ns idd_ua inen_lead_ns}]
}

# KNOWN TIMING
# Crossings in ns. Around the falling clock edge p1d falls at 3504 and p2, p2d rise at 3510
# and 3511, around the rising edge p2d falls at 4004 and p1, p1d rise at 4012 and 4013, so
# the gap is min(6, 7, 8, 9) = 6 ns. p1 falls at 3502, p2 at 4001 and ins at 3505, so the
# bottom plates lag by min(2, 3, 3) = 2 ns. From the p2d falls at 2004, 3004, 4004 and 5004
# the first switch edges come at 2010 (inx), 3510 (r1l, r2h), 4011 (inx) and 5011 (rsw),
# so the margin is min(6, 506, 7, 7) = 6 ns. Every edge is a 2 ns ramp, 1.6 ns from 10% to
# 90%, except the 4 ns r1h edge at 2510, so the slowest edge is 3.2 ns. vpg gives 1.5 uA.
# inen crosses at 2010 and 4010 and p1d rises at 2013 and 4013, so it leads by 3 ns.
test good {a correct phase generator} -body {
    phasegen good
} -result {6 2 6 0 3.2 1.5 3}

# ENABLE LEAD
test late-enable {inen rising at 2012 leads p1d by 1 ns, against 3 ns at the fall} -body {
    lindex [phasegen late_enable] 6
} -result 1

test late-disable {inen falling at 4012.5 leads p1d by 0.5 ns, against 3 ns at the rise} -body {
    lindex [phasegen late_disable] 6
} -result 0.5

test enable-after-p1d {inen rising at 2015 comes 2 ns after p1d} -body {
    lindex [phasegen enable_after_p1d] 6
} -result -2

# WORST GAP AND MARGIN
test narrow-rise {p1 and p1d rising at 4009 and 4010 give min(6, 7, 5, 6) = 5 ns} -body {
    lindex [phasegen narrow_rise] 0
} -result 5

test late-margin {rsw rising at 5009 makes the last cycle's margin of 5 ns the smallest} -body {
    lindex [phasegen late_margin] 2
} -result 5

# WRONG BANK STATES
# States are counted on the 1 ns points after 1.5 us. A 10 ns ins pulse at 4600 while the
# bank is disabled and inx is on lies above 10% of the supply at the 11 points from 4600 to
# 4610, so it counts 11 states against the enable and 11 of overlap, and adds one rising
# and one falling edge to the two expected: 11 + 11 + 1 + 1 = 24.
test glitch {a pulse of ins while disabled} -body {
    lindex [phasegen glitch] 3
} -result 24

# inx falling at 2014 (ramp 2013 to 2015) and ins rising at 2013 (ramp 2012 to 2014) are
# both above 10% at 2013 and 2014.
test overlap {ins and inx on together for 2 points} -body {
    lindex [phasegen overlap] 3
} -result 2

test late-inx {inx still off at the mid-p1 sample of cycle 4} -body {
    lindex [phasegen late_inx] 3
} -result 1

# MISSING INPUTS
test no-p2d {no p2d gives no gap and no margin} -body {
    lmap index {0 2} { lindex [phasegen no_p2d] $index }
} -result {missing missing}

test no-enable {no enable gives no state count and no lead} -body {
    lmap index {3 6} { lindex [phasegen no_inen] $index }
} -result {missing missing}

test short-run {a run that ends at 5.1 us gives no margin and no state count} -body {
    lmap index {2 3} { lindex [phasegen good {} 5.1u] $index }
} -result {missing missing}

test short-run-current {a run that ends at 5.1 us gives no current} -body {
    lindex [phasegen good {} 5.1u] 5
} -result missing

# PLANTED BUGS
test bug-gap-sign {the rising-edge gap taken the wrong way round is caught} -body {
    lindex [phasegen good gap_sign.patch] 0
} -result -9

test bug-margin-factor {a margin twice too large is caught} -body {
    lindex [phasegen good margin_factor.patch] 2
} -result 12

test bug-enable-sense {states counted against the enable inverted are caught} -body {
    expr {[lindex [phasegen good enable_sense.patch] 3] > 0}
} -result 1

test bug-bp-sign {the p1 to p1d delay taken the wrong way round is caught} -body {
    lindex [phasegen good bp_sign.patch] 1
} -result -2

test bug-edge-factor {a slowest edge twice too slow is caught} -body {
    lindex [phasegen good edge_factor.patch] 4
} -result 6.4

test bug-current-sign {a supply current without its minus sign is caught} -body {
    lindex [phasegen good current_sign.patch] 5
} -result -1.5

test bug-lead-sign {the enable lead taken the wrong way round is caught} -body {
    lindex [phasegen good lead_sign.patch] 6
} -result -3

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
