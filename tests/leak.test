package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/leak.ctl on the samples of a case, with count short by the given number,
# and returns its three figures, or missing.
proc leak {case {short 0}} {
    set samples {}
    foreach line [split [case_text leak $case.txt] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend samples $line }
    }
    set deck [list "* leak.ctl on $case" "r1 a 0 1" .control \
        "let residues = vector([llength $samples])" "let errors = vector([llength $samples])"]
    set index 0
    foreach sample $samples {
        lassign $sample residue error
        lappend deck "let residues\[$index\] = $residue" "let errors\[$index\] = $error"
        incr index
    }
    lappend deck "let count = [expr {[llength $samples] - $short}]" \
        "source [file join $::root benches leak.ctl]" .endc .end
    set output [run_deck leak $case $deck]
    return [printed_figures $output {leak_ppm summing_offset_uv loop_gain_db} %.3f]
}

# Every error is -1.5e-4 times its residue plus 2 uV, so the leak is
# 1.5e-4 * 4.75/6 = 118.75 ppm, the offset 2 uV and the loop gain 20 log10(1/1.5e-4) dB.
test symmetric {residues of both signs about zero} -body {
    leak samples
} -result {118.750 2.000 76.478}

test uneven {residues mostly of one sign, so the offset and the slope interact} -body {
    leak uneven
} -result {118.750 2.000 76.478}

test one-level {a single residue level gives no slope and no figure} -body {
    leak one_level
} -result {missing missing missing}

test sample-lost {a count short of the samples gives no figure} -body {
    leak samples 1
} -result {missing missing missing}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
