package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/mismatch.ctl on current pulses into the summing-node sources.
proc ratios {case} {
    set output [run_deck mismatch $case [list "* mismatch.ctl on $case" \
        [case_text mismatch $case.spice] .control "save i(vsum_p) i(vsum_n)" "tran 10n 7u" \
        "source [file join $::root benches mismatch.ctl]" .endc .end]]
    printed_figures $output {k k_error_pct gain_error_pct} %.6f
}

# DAC1 puts 10 fC on the P side in the VREFP window and 10.2 fC on the N side in the VREFN
# window, DAC2 1.3 fC on the N side and 1.2 fC on the P side, and the pins 10.2 fC on
# each side. K is 2.5/20.2 = 0.123762, 0.990099% low, and the input charge is 0.990099% high.
test known-charges {K and the charge ratios} -body {
    ratios charges
} -result {0.123762 -0.990099 0.990099}

test no-pin-step {without the pin charge the gain error is -100%} -body {
    ratios no_pins
} -result {0.123762 -0.990099 -100.000000}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
