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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
