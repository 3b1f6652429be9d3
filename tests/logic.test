package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set caseDir [file join $root tests cases logic]
set workDir [file join $root build logic tests]

# Builds the reset test on a copy of the sequencer, with a deliberate test bug patched in where named.
proc resetImage {name {patchFile ""}} {
    set copy [file join $::workDir $name]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    file copy [file join $::root rtl sequencer.sv] [file join $copy rtl]
    if {$patchFile ne ""} {
        exec patch -s -d $copy -p1 -i [file join $::caseDir $patchFile]
    }
    set image [file join $copy reset.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $image \
        [file join $::root benches reset_tb.sv] [file join $copy rtl sequencer.sv] 2>@1
    return $image
}

# RESET TEST
test reset-clean {the sequencer as it stands leaves no output unknown} -body {
    resetTest [resetImage clean]
} -result 0 -output {*} -match glob

test reset-done {done left out of reset is one unknown bit} -body {
    resetTest [resetImage done reset_done.patch]
} -result 1 -output {*} -match glob

test reset-upper {upper left out of reset is twelve unknown bits} -body {
    resetTest [resetImage upper reset_upper.patch]
} -result 12 -output {*} -match glob

test reset-missing-image {a missing image fails} -body {
    resetTest [file join $workDir no_such.vvp]
} -returnCodes error -match glob -result {*no such file*}

test reset-initialised {outputs known before reset make the test fail} -body {
    resetTest [resetImage initialised reset_initialised.patch]
} -returnCodes error -match glob -result {*of 48 output bits are unknown before reset*} -output {*} -match glob

# PRINTED VALUES
test printed-known {a value among other lines} -body {
    printed "in reset 0\nfailures: 3\n" failures
} -result 3

test printed-missing {a value that is not printed fails} -body {
    printed "cases: 4\n" failures
} -returnCodes error -result {failures printed 0 times}

test printed-twice {a value printed twice fails} -body {
    printed "failures: 0\nfailures: 0\n" failures
} -returnCodes error -result {failures printed 2 times}

test printed-garbled {a value that is not a whole number fails} -body {
    printed "failures: x\n" failures
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
