package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases supply]
set work [file join $root build tests supply]
file mkdir $work

# Runs benches/supply.ctl, or a patched copy, after the analysis of benches/supply.sp on a
# stand-in supply and load, and returns what ngspice printed. A second, shorter run can
# follow, with the control file sourced again.
proc supply {case {patch {}} {second_stop {}}} {
    set ctl [file join $::root benches supply.ctl]
    if {$patch ne ""} {
        set copy [file join $::work [file rootname $patch].ctl]
        exec patch -s -o $copy $ctl [file join $::caseDir $patch]
        set ctl $copy
    }
    set deck [list "* supply.ctl on $case" [case_text supply $case.spice] .control \
        "save i(vsupply)" "tran 10n 25u 4u" "source $ctl"]
    if {$second_stop ne ""} {
        lappend deck "tran 10n $second_stop 4u" "source $ctl"
    }
    lappend deck .endc .end
    return [run_deck supply $case $deck]
}

proc current {case {patch {}}} {
    printed_figures [supply $case $patch] idd_ma %.4f
}

# KNOWN LOADS
# 1.8 V across 18 kOhm draws 0.1 mA. A square wave of 0.3 mA with 1 ns edges and a 499 ns
# top every 1 us holds 0.3 mA for 500 ns of each cycle on average, so the 20 whole cycles
# from 5 to 25 us average 0.15 mA. ngspice's average over the deck's 10 ns steps reads the
# square wave 0.006% high, so the figures are compared to 0.1 uA.
test constant {a resistor load} -body {
    current constant
} -result 0.1000

test square {a square-wave current} -body {
    current square
} -result 0.1500

# PLANTED BUG
test bug-sign {the current into vsupply taken with its own sign is caught} -body {
    current constant current_sign.patch
} -result -0.1000

# MISSING INPUTS
test no-vsupply {a supply source of another name gives no figure} -body {
    current no_vsupply
} -result missing

test short-run {a run that ends before the window gives no second figure after a good one} -body {
    regexp -all -line {^idd_ma = } [supply constant {} 20u]
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
