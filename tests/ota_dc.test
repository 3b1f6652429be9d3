package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/ota_dc.ctl on a behavioural output against a swept input, as the deck sweeps
# it, and returns the gain and the clip, or missing.
proc clip {name output} {
    set deck [list "* ota_dc.ctl, $name" "vin in 0 0" "bout out 0 v = $output" \
        .control "dc vin -5m 5m 10u" "let y = v(out)" "let x = v(in)" \
        "source [file join $::root benches ota_dc.ctl]" .endc .end]
    return [printed_figures [run_deck ota_dc $name $deck] {dc_gain_db clip_v} %.3f]
}

# s tanh(g x / s) falls to a tenth of its gain g where tanh^2 = 0.9, at |y| = 0.949 s. The
# deck reads the gain over the two 10 uV steps about the middle, 5993 for g = 6000, and the
# clip at the step where the gain has fallen, just short of the exact point.
test symmetric {a tanh of 1 V swing clips near 0.949 V} -body {
    clip symmetric {tanh(6000 * v(in))}
} -result {75.553 0.947}

test smaller-side {the smaller of two sides is the clip} -body {
    clip smaller {v(in) > 0 ? tanh(6000 * v(in)) : 0.8 * tanh(7500 * v(in))}
} -result {75.550 0.757}

test no-clip {a side that stays linear gives no clip} -body {
    clip linear {v(in) > 0 ? tanh(6000 * v(in)) : 6000 * v(in)}
} -result {missing missing}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
