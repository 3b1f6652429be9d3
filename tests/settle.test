package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/settle.ctl on a stand-in for outp and outn with the clock of
# benches/settle.sp, and returns what ngspice printed. A case that drives the clock itself
# replaces the deck's clock.
proc settle {case} {
    set stand_in [case_text settle $case.spice]
    set deck [list "* settle.ctl on $case" ".param vdd=1.8"]
    if {![regexp -line {^vclk } $stand_in]} { lappend deck {*}[deck_lines settle {vclk rclk}] }
    lappend deck $stand_in .control "save v(clk) v(xdut.outp) v(xdut.outn)" \
        "tran 0.1n 8.45u 4.9u" "source [file join $::root benches settle.ctl]" .endc .end
    return [run_deck settle $case $deck]
}

proc figures {case names} {
    printed_figures [settle $case] $names %.4g
}

# EXPONENTIAL STEP
# y = outn - outp steps by 0.25 V from the falling edge (5.5005 us) with tau = 50 ns, and
# drifts by 25 V/s from 6.5 us. The window runs from 8 tau to 10 tau, so the error is
# 100 (exp(-8) - exp(-10)) / (1 - exp(-10)) = 0.02900 %, and the drift is
# 100 * 25 V/s / 0.25 V = 0.01000 %/us.
test exponential {a rising exponential step} -body {
    figures exponential {step_mv error_pct hold_drift_pct_per_us}
} -result {250 0.029 0.01}

test falling {the same step downwards} -body {
    figures falling {step_mv error_pct hold_drift_pct_per_us}
} -result {-250 0.029 0.01}

# WORST SIDE
# A 0.25 V step with a 0.3 mV bump and a 0.1 mV dip in the window reads 0.12 %, in
# either order and either direction, and a 0.3 mV bump before the window is not seen.
test overshoot {the larger deviation above} -body {
    figures overshoot {step_mv error_pct}
} -result {250 0.12}

test undershoot {the larger deviation below} -body {
    figures undershoot {step_mv error_pct}
} -result {250 0.12}

test before-window {a deviation before 400 ns into p2 is ignored} -body {
    figures early {error_pct}
} -result {0}

# MISSING INPUTS
test no-outn {no outn gives no figures} -body {
    figures no_outn {step_mv error_pct hold_drift_pct_per_us}
} -result {missing missing missing}

test no-clock {a clock held low gives no error figure} -body {
    figures no_clock {error_pct}
} -result {missing}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
