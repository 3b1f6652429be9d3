package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]

# Runs benches/offset.ctl on a stand-in for outp and outn, over the deck's time span.
proc offset {case} {
    set output [run_deck offset $case [list "* offset.ctl on $case" [case_text offset $case.spice] \
        .control "save v(xdut.outp) v(xdut.outn)" "tran 10n 14.45u 4u" \
        "source [file join $::root benches offset.ctl]" .endc .end]]
    printed_figures $output {offset_mv} %.5f
}

# y = outn - outp drifts by 1 mV a cycle in rising and by -0.5 mV in falling. Through
# Ci/Cin = 3 and 273/256 the offset is 3.19922 mV a millivolt of drift.
test rising {1 mV of drift a cycle} -body {
    offset rising
} -result 3.19922

test falling {-0.5 mV of drift a cycle} -body {
    offset falling
} -result -1.59961

test no-outn {a missing output gives no offset} -body {
    offset no_outn
} -result missing

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
