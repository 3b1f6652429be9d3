package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases cmfb_loop]
set work [file join $root build tests cmfb_loop]
file mkdir $work

# Runs benches/cmfb_loop.ctl, or a patched copy, after setting the crossings (Hz) and
# margins (degrees) that benches/loop.ctl leaves for p1 and p2. A value of nan is made in
# ngspice as the difference of two infinities, and one of - is left unset, as loop.ctl
# leaves a network without a crossing.
proc pick {name margin1 margin2 {patch {}}} {
    set ctl [file join $::root benches cmfb_loop.ctl]
    if {$patch ne ""} {
        set ctl [file join $::work [file rootname $patch].ctl]
        exec patch -s -o $ctl [file join $::root benches cmfb_loop.ctl] [file join $::caseDir $patch]
        append name .[file rootname $patch]
    }
    set deck [list "* cmfb_loop.ctl, $name" "r1 a 0 1k" .control op "let infinite = 1e308 * 10" \
        "let fc1 = 2.5e6" "let fc2 = 4e6"]
    foreach net {1 2} margin [list $margin1 $margin2] {
        switch -- $margin {
            - {}
            nan { lappend deck "let margin$net = infinite - infinite" }
            default { lappend deck "let margin$net = $margin" }
        }
    }
    lappend deck "source $ctl" .endc .end
    set output [run_deck cmfb_loop $name $deck]
    return [figure_values $output {pm_p1_deg pm_p2_deg pm_deg crossover_p1_mhz crossover_p2_mhz}]
}

# WORSE PHASE
# The worse margin is the smaller one, whichever phase it belongs to.
test p1-worse {p1 at 50 degrees, p2 at 70} -body {
    pick p1_worse 50 70
} -result {50 70 50 2.5 4}

test p2-worse {p1 at 70 degrees, p2 at 50} -body {
    pick p2_worse 70 50
} -result {70 50 50 2.5 4}

test negative {a margin below zero is the worse one} -body {
    lindex [pick negative 80 -12.5] 2
} -result -12.5

# MISSING MARGINS
test no-p1 {no margin in p1 gives no worse margin} -body {
    lindex [pick no_p1 - 70] 2
} -result missing

test no-p2 {no margin in p2 gives no worse margin} -body {
    lindex [pick no_p2 70 -] 2
} -result missing

test nan-p1 {a nan margin in p1 gives no worse margin} -body {
    lrange [pick nan_p1 nan 70] 0 2
} -result {garbled 70 missing}

test nan-p2 {a nan margin in p2 gives no worse margin} -body {
    lrange [pick nan_p2 70 nan] 0 2
} -result {70 garbled missing}

# PLANTED BUGS
test bug-better-phase {the better of the two margins is caught} -body {
    lindex [pick p2_worse 70 50 better_phase.patch] 2
} -result 70

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
