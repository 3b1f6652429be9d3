package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester tester.tcl]
set caseDir [file join $root tests cases tester]
set model [file join $root build tester harness.vvp]

proc summary {outcome} {
    dict with outcome {
        return [format "count %d word %d error %.3f" $count $word [expr {$error * 1e3}]]
    }
}

proc fromRecord {name {quick 0}} {
    pins::openRecord [file join $::caseDir $name]
    try {
        return [summary [tester::testDie $quick]]
    } finally {
        pins::close
    }
}

proc fromModel {quick args} {
    pins::openModel $::model {*}$args
    try {
        return [tester::testDie $quick]
    } finally {
        pins::close
    }
}

# The word must lie within the count error of L·K, plus half a word.
proc nearK {outcome k} {
    dict with outcome {
        set slack [expr {[tester::countError $k] / $length + 0.5 / 4096}]
        return [expr {abs($word / 4096.0 - $k) <= $slack}]
    }
}

# RECORDED DIES
test record-nominal {K nominal} -body {
    fromRecord nominal.txt
} -result {count 128 word 512 error -0.781}

test record-k-high {K 20% high} -body {
    fromRecord k_high.txt
} -result {count 154 word 616 error -0.610}

test record-k-low {K 20% low} -body {
    fromRecord k_low.txt
} -result {count 102 word 408 error 0.024}

test record-quick {quick mode with L = 128} -body {
    fromRecord quick.txt 1
} -result {count 16 word 512 error -0.781}

test record-k-out-of-range {a count that puts K far outside 0.125 is refused} -body {
    fromRecord k_out_of_range.txt
} -returnCodes error -result {count 200 of L = 1024 gives K = 0.1953, outside 0.10 to 0.15 within 2.3 counts}

test record-word-overflow {a count whose word needs 13 bits is refused} -body {
    fromRecord word_overflow.txt
} -returnCodes error -match glob -result {*K word of 4096, outside 12 bits}

test record-negative-count {a negative count is refused} -body {
    fromRecord negative_count.txt
} -returnCodes error -match glob -result {*K word of -512, outside 12 bits}

test record-odd-count {an odd count is refused} -body {
    fromRecord odd_count.txt
} -returnCodes error -match glob -result {count 127 is odd*}

test record-garbled {a count with letters fails} -body {
    fromRecord garbled_count.txt
} -returnCodes error -result {upper reads '0000100000OO', not a binary value}

test record-truncated {a count one bit short fails} -body {
    fromRecord truncated_count.txt
} -returnCodes error -result {upper reads 11 bits where it has 12}

test record-missing-value {a count with no value fails} -body {
    fromRecord missing_count.txt
} -returnCodes error -result {upper reads '', not a binary value}

test record-unknown {an unknown read-back fails} -body {
    fromRecord unknown_readback.txt
} -returnCodes error -match glob -result {result reads an unknown value*}

test record-readback {a read-back that differs from the word fails} -body {
    fromRecord readback_wrong.txt
} -returnCodes error -result {K word read back as 0 where 512 was written}

test record-ends {a record that stops early fails} -body {
    fromRecord record_ends.txt
} -returnCodes error -match glob -result {*ends before the read of result}

test record-run-early {a run that ends a cycle early fails} -body {
    fromRecord run_early.txt
} -returnCodes error -result {run of 1026 cycles: busy reads 0 where 1 is expected}

test record-run-late {a run that has not ended fails} -body {
    fromRecord run_late.txt
} -returnCodes error -result {run of 1026 cycles: done reads 0 where 1 is expected}

test record-result {a result that is not 4096·upper + word·lower fails} -body {
    fromRecord result_mismatch.txt
} -returnCodes error -result {result 1536 is not 4096·1 + 512·-6}

test record-check-off {a check conversion 5.5 mV off fails} -body {
    fromRecord check_off.txt
} -returnCodes error -result {check conversion of 0.450 V reads 0.45547 V over zero, 5.469 mV off, limit 1.028 mV}

test record-no-file {a missing record fails} -body {
    fromRecord no_such_file.txt
} -returnCodes error -match glob -result {*no such file*}

# ROUNDING AND LIMITS
# No count of L = 1024 or 128 falls between two words, so the halfway cases
# are taken at L = 8192: 512.5 and 511.5 words.
test round-half-up {halfway words round up, not to even} -body {
    list [tester::roundWord 1025 8192] [tester::roundWord 1023 8192]
} -result {513 512}

test round-quarter {quarter words round to the nearer word} -body {
    list [tester::roundWord 2049 16384] [tester::roundWord 2051 16384]
} -result {512 513}

test round-exact {the channel's lengths give whole words} -body {
    list [tester::roundWord 126 1024] [tester::roundWord 14 128]
} -result {504 448}

test tolerance-full {check limit at K word 512 and L = 1024} -body {
    format %.3f [expr {[tester::tolerance 512 1024] * 1e3}]
} -result 1.028

test tolerance-quick {check limit at K word 512 and L = 128} -body {
    format %.3f [expr {[tester::tolerance 512 128] * 1e3}]
} -result 2.662

# MODEL IN ICARUS
test model-nominal {the model at K nominal} -body {
    nearK [fromModel 0] 0.125
} -result 1

test model-k-low {the model with K 20% low} -body {
    nearK [fromModel 0 +k=0.1] 0.1
} -result 1

test model-k-high {the model with K 20% high} -body {
    nearK [fromModel 0 +k=0.15] 0.15
} -result 1

test model-quick {the model in quick mode} -body {
    nearK [fromModel 1] 0.125
} -result 1

test model-k-out-of-range {the model with K at 0.05 is refused} -body {
    fromModel 0 +k=0.05
} -returnCodes error -match glob -result {count * of L = 1024 gives K = 0.0*, outside 0.10 to 0.15*}

test model-pin-range {the model refuses a K word beyond 12 bits} -body {
    pins::openModel $::model
    try {
        pins::drive k_word 4096
    } finally {
        pins::close
    }
} -returnCodes error -match glob -result {*out of range for k_word*}

test model-no-build {a missing model build fails} -body {
    pins::openModel [file join $root build tester no_such.vvp]
} -returnCodes error -match glob -result {no model build at *}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
