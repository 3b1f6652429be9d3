package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/transfer.ctl on a stand-in for outp, outn and the reference pins, over the
# deck's time span.
proc transfer {case} {
    set output [run_deck transfer $case [list "* transfer.ctl on $case" [case_text transfer $case.spice] \
        .control "save v(outp) v(outn) v(vrefp) v(vrefn)" "tran 1n 4.6u 2u" \
        "source [file join $::root benches transfer.ctl]" .endc .end]]
    printed_figures $output {step_mv output_cm slew_v_us tau_ns vr1_v} %.5g
}

# From 3.507 us y = outp - outn rises at 10 V/us to 0.2 V at 3.527 us, then closes the last
# 0.1 V with a time constant of 20 ns, which is slower than the slew (5 V/us at its start).
# Its error falls by exp(2) from 30 to 70 ns into p2, so the time constant reads 40/2 ns.
# VREFP dips by 10 mV for 100 ns, which takes 0.5 mV off the average over 1 us.
test slew-then-tail {step, common mode, slew rate, time constant and reference} -body {
    transfer slew_then_tail
} -result {300 0.8 10 20 0.7995}

test settled-early {a step that has settled 30 ns into p2 gives no time constant} -body {
    transfer settled_early
} -result {100 0.8 10 missing 0.8}

test no-reference {a run without the reference pins gives no reference} -body {
    lindex [transfer no_reference] end
} -result missing

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
