#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] pins.tcl]

namespace eval tester {
    variable vr1      0.8
    variable check    0.45          ;# check conversion input (V)
    variable steps    256           ;# N
    variable lower    16            ;# M
    variable kLow     0.1           ;# K nominal 0.125 within 20%
    variable kHigh    0.15
    variable wordBits 12
}

# RUNS
proc tester::expect {pin value what} {
    set read [pins::sense $pin]
    if {$read != $value} { error "$what: $pin reads $read where $value is expected" }
}

proc tester::reset {} {
    foreach pin {start tm short k_load k_word vin} { pins::drive $pin 0 }
    pins::drive rst_n 0
    pins::clock 1
    pins::drive rst_n 1
    expect busy 0 reset
    expect done 0 reset
}

# A run is timed from p1's rising edge that takes start. done must rise exactly
# that many edges later, with busy still high one edge before.
proc tester::run {testMode quick cycles} {
    pins::drive tm $testMode
    pins::drive short $quick
    pins::drive start 1
    pins::clock 1
    pins::drive start 0
    pins::clock [expr {$cycles - 1}]
    expect busy 1 "run of $cycles cycles"
    pins::clock 1
    expect done 1 "run of $cycles cycles"
    expect busy 0 "run of $cycles cycles"
    pins::drive tm 0
    pins::drive short 0
}

# K MEASUREMENT
proc tester::measureCount {quick} {
    set length [expr {$quick ? 128 : 1024}]
    run 1 $quick [expr {$length + 2}]
    return [pins::sense upper]
}

# Each half of the test mode ends with the integrator within one DAC1 step and
# one DAC2 charge of zero, so the count lies within 2·(1 + K) of L·K.
proc tester::countError {k} {
    return [expr {2.0 * (1.0 + $k)}]
}

# Rounds half up in integers, so a K·4096 exactly between two words takes the
# upper one. At L = 1024 and 128 the word is 4 or 32 times the count and no
# rounding takes place.
proc tester::roundWord {count length} {
    variable wordBits
    return [expr {((2 * $count << $wordBits) + $length) / (2 * $length)}]
}

proc tester::kWord {count length} {
    variable kLow
    variable kHigh
    variable wordBits
    if {![string is entier -strict $count] || abs($count) > $length} {
        error "count $count is impossible in a test-mode run of L = $length"
    }
    if {$count % 2} { error "count $count is odd, but a sum of L = $length decisions is even" }
    set word [roundWord $count $length]
    if {$word < 0 || $word >= 1 << $wordBits} {
        error "count $count of L = $length gives a K word of $word, outside $wordBits bits"
    }
    set k [expr {double($count) / $length}]
    set allowance [expr {[countError $kHigh] / $length}]
    if {$k < $kLow - $allowance || $k > $kHigh + $allowance} {
        error [format "count %d of L = %d gives K = %.4f, outside %.2f to %.2f within %.1f counts" \
            $count $length $k $kLow $kHigh [countError $kHigh]]
    }
    return $word
}

# The written word shows on result until the next run ends.
proc tester::writeWord {word} {
    pins::drive k_word $word
    pins::drive k_load 1
    pins::clock 1
    pins::drive k_load 0
    set back [pins::sense result]
    if {$back != $word} { error "K word read back as $back where $word was written" }
}

# CHECK CONVERSION
proc tester::convert {vin word} {
    variable steps
    variable lower
    variable vr1
    pins::drive vin $vin
    run 0 0 [expr {1 + $steps + 1 + $lower}]
    set upper [pins::sense upper]
    set low [pins::sense lower]
    set result [pins::sense result]
    if {$result != 4096 * $upper + $word * $low} {
        error "result $result is not 4096·$upper + $word·$low"
    }
    return [expr {$result * $vr1 / (4096.0 * $steps)}]
}

# The input and zero conversions each lie within half an output step K·Vr1/N,
# and a K word off by dK widens that step and moves each result by up to M·dK·Vr1/N.
proc tester::tolerance {word length} {
    variable steps
    variable lower
    variable vr1
    variable wordBits
    set k [expr {double($word) / (1 << $wordBits)}]
    set deltaK [expr {[countError $k] / $length + 0.5 / (1 << $wordBits)}]
    return [expr {(2 * $k + 2 * ($lower + 1) * $deltaK) * $vr1 / $steps}]
}

# PROCEDURE
proc tester::testDie {quick} {
    variable check
    set length [expr {$quick ? 128 : 1024}]

    reset
    set count [measureCount $quick]
    set word [kWord $count $length]
    writeWord $word

    set zero [convert 0.0 $word]
    set input [convert $check $word]
    set error [expr {$input - $zero - $check}]
    set limit [tolerance $word $length]
    if {abs($error) > $limit} {
        error [format "check conversion of %.3f V reads %.5f V over zero, %.3f mV off, limit %.3f mV" \
            $check [expr {$input - $zero}] [expr {$error * 1e3}] [expr {$limit * 1e3}]]
    }
    return [dict create count $count length $length word $word k [expr {$word / 4096.0}] \
        zero $zero error $error limit $limit]
}

# COMMAND LINE
# tester.tcl ?-quick? -record FILE | -model VVP ?+plusarg ...?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set quick 0
    set arguments $::argv
    if {[lindex $arguments 0] eq "-quick"} {
        set quick 1
        set arguments [lrange $arguments 1 end]
    }
    switch -- [lindex $arguments 0] {
        -record { pins::openRecord [lindex $arguments 1] }
        -model  { pins::openModel {*}[lrange $arguments 1 end] }
        default {
            puts stderr "usage: tester.tcl ?-quick? -record FILE | -model VVP ?+plusarg ...?"
            exit 2
        }
    }
    if {[catch {tester::testDie $quick} outcome]} {
        puts "FAIL $outcome"
        catch pins::close
        exit 1
    }
    pins::close
    dict with outcome {
        puts [format "PASS count %d of L = %d, K word %d, zero %.3f mV, check error %.3f mV within %.3f mV" \
            $count $length $word [expr {$zero * 1e3}] [expr {$error * 1e3}] [expr {$limit * 1e3}]]
    }
    exit 0
}
