package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/comparator_offset.ctl on a continuous comparator with a known offset, driven
# by the ramp and clock of benches/comparator_offset.sp.
proc search {case} {
    set ramp [deck_lines comparator_offset {vramp_p vramp_n rramp_p rramp_n vclk rclk}]
    set output [run_deck comparator_offset $case [list "* comparator_offset.ctl on $case" \
        ".param vdd=1.8" {*}$ramp [case_text comparator_offset $case.spice] \
        .control "save v(d) v(cinp) v(cinn) v(vdd)" "tran 10n 32.2u" \
        "source [file join $::root benches comparator_offset.ctl]" .endc .end]]
    printed_figures $output {comparator_offset_mv decision_flips} %.4g
}

# At rising edge k the input is -43.8 + 3 k mV, and the comparator decides 400 ns later,
# 1.2 mV further on. With an offset of 10 mV the first high decision is at k = 18, so the
# search reads (7.2 + 10.2)/2 = 8.7 mV; with -20 mV it is at k = 8, (-22.8 - 19.8)/2 mV.
test positive {an offset of +10 mV} -body {
    search offset_10
} -result {8.7 1}

test negative {an offset of -20 mV} -body {
    search offset_m20
} -result {-21.3 1}

test above-ramp {an offset of +60 mV is outside the ramp} -body {
    search offset_60
} -result {missing 0}

test below-ramp {an offset of -60 mV is outside the ramp} -body {
    search offset_m60
} -result {missing 0}

test no-decision {a comparator without d gives no offset} -body {
    lindex [search no_d] 0
} -result missing

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
