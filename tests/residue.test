package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/residue.ctl at each time on a stand-in for outp and outn, and returns the
# residues, or missing.
proc residues {case times} {
    set deck [list "* residue.ctl on $case" [case_text residue $case.spice] .control "tran 10n 3u"]
    set reading 0
    foreach time $times {
        lappend deck "let residue_at = $time" "source [file join $::root benches residue.ctl]" \
            "echo \"residue_$reading = \$&residue\""
        incr reading
    }
    lappend deck .endc .end
    set output [run_deck residue $case $deck]
    set names {}
    for {set index 0} {$index < [llength $times]} {incr index} { lappend names residue_$index }
    return [printed_figures $output $names %.4f]
}

# outp and outn sit at 0.9 and 0.7 V to 1 us, at 0.75 and 0.85 V to 2 us, then both at
# 0.8 V, so the residue 3 (outn - outp) is -0.6, +0.3 and 0 V.
test known {three readings with both signs and zero} -body {
    residues outputs {0.5u 1.5u 2.5u}
} -result {-0.6000 0.3000 0.0000}

test other-order {the same readings in the other order} -body {
    residues outputs {2.5u 1.5u 0.5u}
} -result {0.0000 0.3000 -0.6000}

test no-outn {a missing output gives no residue} -body {
    residues no_outn {0.5u}
} -result {missing}

test after-the-run {a reading past the end gives no residue, after a good one} -body {
    residues outputs {1.5u 5u}
} -result {0.3000 missing}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
