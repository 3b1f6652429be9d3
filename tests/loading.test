package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases loading]
set work [file join $root build tests loading]
file mkdir $work

# Runs benches/loading.ctl, or a patched copy, after a transient of a stand-in circuit with
# the deck's five source names, and returns what ngspice printed.
proc loading {case {patch {}} {stop 180u}} {
    set ctl [file join $::root benches loading.ctl]
    if {$patch ne ""} {
        set copy [file join $::work [file rootname $patch].ctl]
        exec patch -s -o $copy $ctl [file join $::caseDir $patch]
        set ctl $copy
    }
    set deck [list "* loading.ctl on $case" [case_text loading $case.spice] .control \
        "save i(vsupply) i(vinp_source) i(vinn_source) i(vrefp_source) i(vrefn_source)" \
        "tran 10n $stop" "source $ctl" .endc .end]
    return [run_deck loading $case $deck]
}

proc window {output window} {
    set names [lmap source {vinp_fc vinn_fc vrefp_fc vrefn_fc idd_ua} { string cat ${source}_$window }]
    printed_figures $output $names %.2f
}

# KNOWN LOADS
# 1 uA from vinp is 1000 fC a cycle at 1 MHz, 100 nA drawn from vinn for 500 ns of each
# cycle is 50 fC, 12 uA from vrefp is 12000 fC, 10 uA pushed into vrefn is -10000 fC, and
# 1.8 V across 18 kOhm is 100 uA. Each window covers whole cycles of the pulse.
test step1 {the two step-1 windows} -body {
    set output [loading known]
    list [window $output positive] [window $output zero]
} -result {{1000.00 50.00 12000.00 -10000.00 100.00} {1000.00 50.00 12000.00 -10000.00 100.00}}

test reset {the window in reset} -body {
    window [loading known] reset
} -result {1000.00 50.00 12000.00 -10000.00 100.00}

# PLANTED BUG
test bug-sign {the input charge taken with the source's own sign is caught} -body {
    lindex [window [loading known charge_sign.patch] positive] 0
} -result -1000.00

# SHORT RUN
# A run that ends before the reset window leaves that window without figures, and not with
# those of the window before.
test short-run {a window past the end of the run prints nothing} -body {
    set output [loading known {} 170u]
    list [window $output zero] [window $output reset]
} -result {{1000.00 50.00 12000.00 -10000.00 100.00} {missing missing missing missing missing}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
