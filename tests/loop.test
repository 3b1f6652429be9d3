package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases loop]
set work [file join $root build tests loop]
file mkdir $work

# The probe of benches/cmfb_loop.sp, the same as that of benches/ota_ac.sp
proc deck_probe {} {
    set f [open [file join $::root benches cmfb_loop.sp]]
    regexp {\n(\.subckt probe .*?\n\.ends)} [read $f] -> probe
    close $f
    return $probe
}

# Runs benches/loop.ctl, or a copy with a patch applied, on a single-ended network with the
# probe xpr between a and b, with the two AC runs of the decks. Returns the crossover (MHz)
# and the margin (degrees), or missing.
proc loop {case {crossing 1} {patch {}}} {
    set ctl [file join $::root benches loop.ctl]
    if {$patch ne ""} {
        set copy [file join $::work [file rootname $patch].ctl]
        exec patch -s -o $copy $ctl [file join $::caseDir $patch]
        set ctl $copy
    }
    set deck [list "* loop.ctl on $case" [deck_probe] [case_text loop $case.spice] .control op \
        "alter @v.xpr.vi\[acmag\] = 1" "ac dec 20 1m 10g" \
        "alter @v.xpr.vi\[acmag\] = 0" "alter @i.xpr.ii\[acmag\] = 1" "ac dec 20 1m 10g" \
        "let vb = ac1.v(b)" "let va = ac1.v(a)" "let ib = ac1.i(v.xpr.vi)" "let va_shunt = v(a)" \
        "set net = 2" "set crossing = $crossing" "source $ctl" \
        "let crossover_mhz = fc2/1e6" \
        {echo "crossover_mhz = $&crossover_mhz"} {echo "margin_deg = $&margin2"} .endc .end]
    return [printed_figures [run_deck loop $case $deck] {crossover_mhz margin_deg}]
}

# KNOWN LOOPS
# Ro = 10k drives a, with Ca to ground, and b is loaded by Rb || Cb. Through a unity buffer
# and a 2 MHz pole an amplifier of gain -A0 drives Ro, so
#   T = A0 Rb/(Ro + Rb) / ((1 + s (Ca + Cb) Ro||Rb)(1 + s/(2 pi 2 MHz))...)
# The crossings and margins of the closed form, solved by bisection:
#   two_pole     A0 = 1000, Rb = 10k, Ca = Cb     2.86321 MHz  35.135 degrees
#   double_gain  A0 = 2000                        4.25437 MHz  25.313 degrees
#   three_pole   a second 2 MHz pole              2.22948 MHz  -5.954 degrees
#   light_load   Rb = 1 MOhm, Cb = 0              2.86322 MHz  35.036 degrees
# With Cb equal to Ca the voltage run alone reads the loop about twice too high near the
# crossing, and only the light load lets it pass. The sweep has 20 points a decade, so the
# crossover holds to 0.5% and the margin to 0.3 degrees.
set knownLoops {
    two_pole    {2.86321 35.135}
    double_gain {4.25437 25.313}
    three_pole  {2.22948 -5.954}
    light_load  {2.86322 35.036}
}

# The cases whose figures miss their known answer
proc misses {{crossing 1} {patch {}}} {
    set missed {}
    foreach {case expected} $::knownLoops {
        lassign [loop $case $crossing $patch] crossover margin
        lassign $expected known_crossover known_margin
        if {![string is double -strict $crossover] || ![string is double -strict $margin]
            || abs($crossover / $known_crossover - 1) > 0.005 || abs($margin - $known_margin) > 0.3} {
            lappend missed $case
        }
    }
    return $missed
}

test known-first {every known loop, first 0 dB crossing} -body {
    misses 1
} -result {}

test known-last {every known loop, last 0 dB crossing} -body {
    misses last
} -result {}

test no-crossing {a loop gain below 0 dB gives no figures} -body {
    loop low_gain
} -result {missing missing}

# PLANTED BUGS
test bug-lone-voltage {the voltage run alone is caught} -body {
    misses 1 lone_voltage.patch
} -result {two_pole double_gain three_pole}

test bug-margin-sign {a margin of 180 minus the phase is caught} -body {
    misses 1 margin_sign.patch
} -result {two_pole double_gain three_pole light_load}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
