package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases ota_ac]
set work [file join $root build tests ota_ac]
file mkdir $work

set figureNames {gain_db ugf_mhz pm_deg pm_sample_deg crossover_mhz crossover_sample_mhz tau_ns}

proc control_file {patch} {
    set ctl [file join $::root benches ota_ac.ctl]
    if {$patch eq ""} { return $ctl }
    set copy [file join $::work [file rootname $patch].ctl]
    exec patch -s -o $copy $ctl [file join $::caseDir $patch]
    return $copy
}

# Runs benches/ota_ac.ctl, or a patched copy, on the gain of single_pole.spice swept as in
# the deck, with the crossings and margins that benches/loop.ctl leaves set by hand:
# 4 MHz and 70 degrees in the integrating network, 2.5 MHz and 55 degrees in the sampling
# network. An empty gain leaves aota unset.
proc readout {name {patch {}} {gain {ac1.v(out)/ac1.v(in)}} {sweep {ac dec 20 1m 10g}}} {
    if {$patch ne ""} { append name .[file rootname $patch] }
    set deck [list "* ota_ac.ctl, $name" [case_text ota_ac single_pole.spice] .control op $sweep]
    if {$gain ne ""} { lappend deck "let aota = $gain" }
    lappend deck "let fc2 = 4e6" "let margin2 = 70" "let fc1 = 2.5e6" "let margin1 = 55" \
        "source [control_file $patch]" .endc .end
    return [printed_figures [run_deck ota_ac $name $deck] $::figureNames %.5g]
}

# The same with the loop of tests/cases/loop/two_pole.spice in both networks, through the
# two AC runs of the deck and benches/loop.ctl
proc through_loop {} {
    set f [open [file join $::root benches ota_ac.sp]]
    regexp {\n(\.subckt probe .*?\n\.ends)} [read $f] -> probe
    close $f
    set deck [list "* ota_ac.ctl through loop.ctl" $probe [case_text loop two_pole.spice] \
        [case_text ota_ac single_pole.spice] .control op \
        "alter @v.xpr.vi\[acmag\] = 1" "ac dec 20 1m 10g" \
        "alter @v.xpr.vi\[acmag\] = 0" "alter @i.xpr.ii\[acmag\] = 1" "ac dec 20 1m 10g" \
        "let aota = ac1.v(out)/ac1.v(in)" "set crossing = 1"]
    foreach net {2 1} {
        lappend deck "let vb = ac1.v(b)" "let va = ac1.v(a)" "let ib = ac1.i(v.xpr.vi)" \
            "let va_shunt = v(a)" "set net = $net" "source [file join $::root benches loop.ctl]"
    }
    lappend deck "source [control_file {}]" .endc .end
    return [printed_figures [run_deck ota_ac through_loop $deck] $::figureNames %.5g]
}

# Whether a figure is a number within a relative tolerance of a known value
proc near {value known {tolerance 0.001}} {
    expr {[string is double -strict $value] && abs($value / $known - 1) < $tolerance}
}

# KNOWN GAIN
# gm = 1 mS into 1 Mohm || 15.915494 pF: A0 = 1000 with its pole at 10 kHz. At the first
# point of the sweep (1 mHz) the gain is 60 dB, and |A| at 1 MHz is
# 1000 / sqrt(1 + 100^2) = 9.9995, so the gain-bandwidth reads 9.9995 MHz. The time
# constant of the 4 MHz crossing is 1 / (2 pi 4 MHz) = 39.789 ns.
test known {the readout of a single-pole OTA and known loops} -body {
    readout known
} -result {60 9.9995 70 55 4 2.5 39.789}

# Through benches/loop.ctl the two_pole loop of tests/loop.test crosses at 2.86321 MHz with
# 35.135 degrees, so the time constant is 55.586 ns. As in tests/loop.test the crossover
# holds to 0.5% and the margin to 0.3 degrees.
test through-loop {the loop figures of benches/loop.ctl pass through} -body {
    lassign [through_loop] gain ugf margin margin_sample crossover crossover_sample tau
    list $gain $ugf [expr {abs($margin - 35.135) < 0.3}] [expr {abs($margin_sample - 35.135) < 0.3}] \
        [near $crossover 2.86321 0.005] [near $crossover_sample 2.86321 0.005] [near $tau 55.586 0.005]
} -result {60 9.9995 1 1 1 1 1}

# MISSING INPUTS
test no-gain {no OTA gain gives no gain and no gain-bandwidth} -body {
    lrange [readout no_gain {} {}] 0 1
} -result {missing missing}

test short-sweep {a sweep that ends at 100 kHz gives no gain-bandwidth} -body {
    lrange [readout short_sweep {} {ac1.v(out)/ac1.v(in)} {ac dec 20 1m 100k}] 0 1
} -result {60 missing}

test no-crossing {no crossing in the integrating network gives no crossover and no time constant} -body {
    set deck [list "* ota_ac.ctl, no_crossing" [case_text ota_ac single_pole.spice] .control op \
        "ac dec 20 1m 10g" "let aota = ac1.v(out)/ac1.v(in)" "let fc1 = 2.5e6" "let margin1 = 55" \
        "source [control_file {}]" .endc .end]
    printed_figures [run_deck ota_ac no_crossing $deck] $::figureNames %.5g
} -result {60 9.9995 missing 55 missing 2.5 missing}

# PLANTED BUGS
test bug-gain-power {a gain taken as a power ratio is caught} -body {
    lindex [readout known gain_power.patch] 0
} -result 30

# |A| at 2 MHz is 1000 / sqrt(1 + 200^2) = 4.9999, read between two points of the sweep.
test bug-ugf-factor {|A| read at 2 MHz is caught} -body {
    near [lindex [readout known ugf_factor.patch] 1] 4.9999
} -result 1

test bug-tau-factor {a time constant of 1 / (pi fc) is caught} -body {
    near [lindex [readout known tau_factor.patch] 6] 79.577
} -result 1

test bug-networks-swapped {the two networks' figures swapped are caught} -body {
    lrange [readout known networks_swapped.patch] 2 5
} -result {55 70 2.5 4}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
