package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/startup.ctl once a run on the samples of each case (one a cycle, after a
# ramp of 2 us), between two operating points of a resistor, and returns the figures named.
# The second operating point shows that the deck's circuit is still the current one.
proc startup {cases names} {
    set deck [list "* startup.ctl on [join $cases {, }]" ".param load=1k" "v1 a 0 1" "r1 a 0 {load}" \
        .control "let settle_us = 0" "let ramp_now = 2e-6" op]
    set run 0
    foreach case $cases {
        set rows {}
        foreach line [split [case_text startup $case.txt] \n] {
            if {$line ne "" && [string index $line 0] ne "#"} { lappend rows $line }
        }
        lappend deck "let run = $run" "let cycles = [llength $rows]"
        foreach name {bias_ua ota_ua cm_v} column {0 1 2} {
            lappend deck "compose $name values [lmap row $rows {lindex $row $column}]"
        }
        lappend deck "source [file join $::root benches startup.ctl]"
        incr run
    }
    lappend deck "alterparam load = 2k" reset op {let load_ma = -1000 * i(v1)} \
        {echo "load_ma = $&load_ma"} {echo "settle_us = $&settle_us"} .endc .end
    return [printed_figures [run_deck startup startup $deck] $names]
}

# A sample counts as unsettled more than 1% from the run's last one, and a run settles at
# the end of its last unsettled cycle, less the ramp. In cm_last the bias, OTA and common
# mode are last unsettled in cycles 3, 5 and 7, so they settle at 2, 4 and 6 us. ota_last
# swaps the OTA and the common mode.
test cm-last {the common mode settles last} -body {
    startup cm_last {bias_us_0 ota_us_0 cm_us_0 settle_us_0 settle_us}
} -result {2 4 6 6 6}

test ota-last {the OTA settles last} -body {
    startup ota_last {bias_us_0 ota_us_0 cm_us_0 settle_us_0 settle_us}
} -result {2 6 4 6 6}

test final-values {the last samples are the run's final values} -body {
    startup cm_last {bias_ua_0 ota_ua_0 output_cm_0 ramp_0}
} -result {37.6 55.6 0.8 2e-06}

test settled-in-ramp {a run settled within its ramp reads 0} -body {
    startup settled {bias_us_0 settle_us_0 settle_us}
} -result {-1 0 0}

test dead-bias {an OTA current under 10 uA reads 1000 us} -body {
    startup dead {settle_us}
} -result {1000}

test worse-run-first {the slower run first} -body {
    startup {cm_last settled} {settle_us_0 settle_us_1 settle_us}
} -result {6 0 6}

test worse-run-last {the slower run last} -body {
    startup {settled cm_last} {settle_us_0 settle_us_1 settle_us}
} -result {0 6 6}

test circuit-kept {the deck's own circuit runs after the file} -body {
    startup {cm_last settled} {load_ma}
} -result {0.5}

# SAMPLING
# Runs benches/startup_samples.ctl, or a patched copy, and then benches/startup.ctl once for
# each run's stop time, on the rows of a case held for one cycle each from 200 ns into the
# cycle: i(vbias_meas) and i(vota_meas) in uA, and outp and outn 0.3 V either side of the
# common mode. From 850 to 950 ns of every cycle all four drop to zero, as a switching spike
# would take them. The deck's stop is 13 us, so each run has 12 cycles, and a run that
# stops earlier loses its last samples. A node in leave is not driven.
proc sampled {case names {stops {13u}} {patch {}} {leave {}}} {
    set ctl [file join $::root benches startup_samples.ctl]
    set name sampled.$case
    if {$patch ne ""} {
        set ctl [file join $::root build tests startup [file rootname $patch].ctl]
        file mkdir [file dirname $ctl]
        exec patch -s -o $ctl [file join $::root benches startup_samples.ctl] \
            [file join $::root tests cases startup $patch]
        append name .[file rootname $patch]
    }
    set rows {}
    foreach line [split [case_text startup $case.txt] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend rows $line }
    }
    set waves {}
    set cycle 0
    foreach row $rows {
        lassign $row bias ota cm
        set levels [dict create vbias [expr {1e-6 * $bias}] vota [expr {1e-6 * $ota}] \
            outp [expr {$cm + 0.3}] outn [expr {$cm - 0.3}]]
        dict for {wave level} $levels {
            set start [expr {1000 * $cycle}]
            if {$cycle == 0} {
                dict lappend waves $wave 0 $level
            } else {
                dict lappend waves $wave [expr {$start + 199}]n [lindex [dict get $waves $wave] end] \
                    [expr {$start + 200}]n $level
            }
            dict lappend waves $wave [expr {$start + 849}]n $level [expr {$start + 850}]n 0 \
                [expr {$start + 950}]n 0 [expr {$start + 951}]n $level
        }
        incr cycle
    }
    set deck [list "* startup_samples.ctl on $case" "vbias_meas bias 0 0" "vota_meas ota 0 0" \
        "ibias 0 bias pwl([dict get $waves vbias])" "iota 0 ota pwl([dict get $waves vota])"]
    foreach node {outp outn} {
        if {$node ni $leave} { lappend deck "v$node $node 0 pwl([dict get $waves $node])" }
    }
    lappend deck .control "let settle_us = 0" "let ramp_now = 2e-6" "let stop = 13e-6"
    set run 0
    foreach stop $stops {
        lappend deck "let run = $run" "tran 10n $stop" "source $ctl" \
            "source [file join $::root benches startup.ctl]"
        incr run
    }
    lappend deck {echo "settle_us = $&settle_us"} .endc .end
    return [printed_figures [run_deck startup $name $deck] $names]
}

# The samples are the rows of cm_last, so the run reads as in the test cm-last, and its
# last samples are its final values.
test sampled-cm-last {samples taken at 450 ns, clear of the spikes} -body {
    sampled cm_last {bias_us_0 ota_us_0 cm_us_0 settle_us_0 settle_us bias_ua_0 ota_ua_0 output_cm_0}
} -result {2 4 6 6 6 37.6 55.6 0.8}

test sampled-ota-last {the OTA settles last} -body {
    sampled ota_last {bias_us_0 ota_us_0 cm_us_0 settle_us}
} -result {2 6 4 6}

test sampled-two-runs {the second run samples the deck's own circuit} -body {
    sampled cm_last {settle_us_0 settle_us_1 settle_us} {13u 13u}
} -result {6 6 6}

# MISSING SAMPLES
test sampled-no-outn {no outn gives no figures} -body {
    sampled cm_last {cm_us_0 settle_us_0 settle_us} {13u} {} outn
} -result {missing missing missing}

test sampled-short-run {a second run short of its last samples withholds settle_us} -body {
    sampled cm_last {settle_us_0 settle_us_1 settle_us} {13u 10.2u}
} -result {6 missing missing}

# PLANTED BUGS
# Sampled at 900 ns every sample is zero, so the OTA reads dead and settle_us 1000.
test bug-sample-time {samples taken at twice the time, in the spikes, are caught} -body {
    sampled cm_last {settle_us_0 settle_us} {13u} sample_time.patch
} -result {0 1000}

# outp - outn is 0.6 V in every cycle, so the common mode reads settled before the ramp ends.
test bug-cm-sign {a common mode with the sign of outn swapped is caught} -body {
    sampled cm_last {cm_us_0 output_cm_0 settle_us} {13u} cm_sign.patch
} -result {-2 0.3 4}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
