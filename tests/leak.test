package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/leak.ctl on the samples of a case, with count short by the given number,
# and returns the figures named, or missing.
proc leak {case {short 0} {names {leak_ppm summing_offset_uv loop_gain_db}}} {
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
    return [printed_figures $output $names %.3f]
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

# Every error is -1.5e-4 y - 4e-4 y^3 + 2 uV. At the largest residue, 0.45 V, the leak is
# 4.75/6 (1.5e-4 + 4e-4 0.45^2) = 182.875 ppm, and 311.125 ppm incremental.
test cubic {a cubic term gives the leak at the largest residue} -body {
    leak cubic 0 {leak_ppm leak_small_ppm leak_square_ppm leak_incremental_ppm residue_largest_mv}
} -result {182.875 118.750 316.667 311.125 450.000}

test one-size {residues of both signs but one size give no fit} -body {
    leak one_size
} -result {missing missing missing}

# SAMPLING
# Runs benches/leak_samples.ctl, or a patched copy, after each of two runs of 16 us as the
# deck does, the second with the preload's sign swapped, and then benches/leak.ctl. In
# cycle k the residue y = outn - outp holds 0.15 - 0.002 k V times the sign from 0.6 us into
# the cycle, and from 0.45 to 0.55 us it reads twice the level then held, as a switching
# spike might. The summing-node error sump - sumn is -1.5e-4 times the held residue plus
# 2 uV, so every sample at 0.99 us gives the fit of the test symmetric, and the residue held
# at the end of cycle 15 is 120 mV. The second run stops at the time given, and a node in
# leave is not driven.
proc sampled {name {patch {}} {stop 16u} {leave {}}} {
    set ctl [file join $::root benches leak_samples.ctl]
    if {$patch ne ""} {
        set ctl [file join $::root build tests leak [file rootname $patch].ctl]
        file mkdir [file dirname $ctl]
        exec patch -s -o $ctl [file join $::root benches leak_samples.ctl] \
            [file join $::root tests cases leak $patch]
        append name .[file rootname $patch]
    }
    set held {0 0.15}
    set slope {0 -2.25e-5}
    for {set k 0} {$k < 16} {incr k} {
        set level [expr {0.15 - 0.002 * $k}]
        set previous [expr {$k == 0 ? 0.15 : 0.15 - 0.002 * ($k - 1)}]
        lappend held ${k}.449u $previous ${k}.45u [expr {2 * $previous}] ${k}.55u [expr {2 * $previous}] \
            ${k}.551u $previous ${k}.6u $previous ${k}.601u $level
        lappend slope ${k}.6u [expr {-1.5e-4 * $previous}] ${k}.601u [expr {-1.5e-4 * $level}]
    }
    set deck [list "* leak_samples.ctl, $name" ".param preload=0.45" \
        "vheld held 0 pwl([join $held])" "vslope slope 0 pwl([join $slope])" \
        "boutp outp 0 v = 0.8 - preload / 0.45 * v(held) / 2" \
        "boutn outn 0 v = 0.8 + preload / 0.45 * v(held) / 2" \
        "bsump sump 0 v = 0.5 + (preload / 0.45 * v(slope) + 2e-6) / 2"]
    if {"sumn" ni $leave} {
        lappend deck "bsumn sumn 0 v = 0.5 - (preload / 0.45 * v(slope) + 2e-6) / 2"
    }
    lappend deck .control "save v(outp) v(outn) v(sump) v(sumn)" \
        "let residues = vector(20)" "let errors = vector(20)" "let count = 0" \
        "let run = 0" "tran 10n 16u" "source $ctl" \
        "let run = 1" "alterparam preload = -0.45" reset "tran 10n $stop" "source $ctl" \
        "source [file join $::root benches leak.ctl]" .endc .end
    set output [run_deck leak $name $deck]
    return [concat [printed_figures $output {residue_mv_0 residue_mv_1} %.3f] \
        [printed_figures $output {leak_ppm summing_offset_uv loop_gain_db} %.3f]]
}

test sampled {samples at 0.99 us of cycles 6 to 15 in both runs} -body {
    sampled sampled
} -result {120.000 -120.000 118.750 2.000 76.478}

# MISSING SAMPLES
test sampled-no-sumn {no sumn gives no leak} -body {
    sampled no_sumn {} 16u sumn
} -result {120.000 -120.000 missing missing missing}

test sampled-short-run {a second run that stops at 12.5 us gives no leak and no residue} -body {
    sampled short_run {} 12.5u
} -result {120.000 missing missing missing missing}

# PLANTED BUGS
# At 0.495 us every residue reads twice the level held in the cycle before, beside the error
# of that level, so the slope halves: 59.375 ppm and 20 log10(1/0.75e-4) = 82.499 dB.
test bug-sample-time {samples taken at half the time, in the spikes, are caught} -body {
    lrange [sampled sampled sample_time.patch] 2 end
} -result {59.375 2.000 82.499}

test bug-error-sign {a summing-node error with its sign swapped is caught} -body {
    lrange [sampled sampled error_sign.patch] 2 end
} -result {-118.750 -2.000 76.478}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
