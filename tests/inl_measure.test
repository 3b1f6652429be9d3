package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set caseDir [file join $root tests cases inl_measure]
set work [file join $root build tests inl_measure]
file mkdir $work

# Compiles a testbench against the judge, or against a copy of it with a patch applied.
proc build {top sources {patch {}}} {
    set judge [file join $::root model inl_measure.sv]
    if {$patch ne ""} {
        set copy [file join $::work [file rootname [file tail $patch]].sv]
        exec patch -s -o $copy $judge [file join $::caseDir $patch]
        set judge $copy
    }
    set name [expr {$patch eq "" ? $top : [file rootname [file tail $patch]]}]
    set vvp [file join $::work $name.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $vvp $judge {*}$sources
    return $vvp
}

proc run {vvp args} {
    set output [exec vvp -n $vvp {*}$args]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# JUDGE ON SYNTHETIC SETS
# 101 transitions 1 mV apart, one of them moved by 0.3 mV. In the middle the best line
# leaves 0.3 (1 - 1/101) mV at it, and at an end 0.3 (1 - 1/101 - 50^2/85850) mV. The
# end-point line moves with an end, so the next transition is off by 0.3 * 99/100 mV.
set judgeTb [file join $caseDir judge_tb.sv]
set knownAnswers {
    ideal   {inl_fit_mv 0.000000 inl_end_mv 0.000000}
    start   {inl_fit_mv 0.288294 inl_end_mv 0.297000}
    middle  {inl_fit_mv 0.297030 inl_end_mv 0.300000}
    end     {inl_fit_mv 0.288294 inl_end_mv 0.297000}
    scaled  {inl_fit_mv 0.000000 inl_end_mv 0.000000}
}
set knownWords {128 1024 512  1 8192 1  3 8192 2  1 3 1365  2 3 2731  -5 1024 0  1024 1024 4095  16 128 512}

# The cases whose figures miss their known answer by more than 2 nV
proc misses {vvp} {
    set missed {}
    foreach {case expected} $::knownAnswers {
        set figures [run $vvp +$case]
        dict for {name value} $expected {
            if {![dict exists $figures $name] || abs([dict get $figures $name] - $value) > 2e-6} {
                lappend missed $case
                break
            }
        }
    }
    foreach {count length word} $::knownWords {
        if {[dict get [run $vvp +count=$count +length=$length] k_word] != $word} {
            lappend missed k_word_$count/$length
        }
    }
    return $missed
}

set judge [build judge_tb $judgeTb]

test known-answers {ideal, moved at the start, middle and end, scaled codes, K words} -body {
    misses $judge
} -result {}

test moved-down {a transition moved down by as much reads the same} -body {
    set figures [run $judge +middle +shift_mv=-0.3]
    list [dict get $figures inl_fit_mv] [dict get $figures inl_end_mv]
} -result {0.297030 0.300000}

test double-move {twice the move reads twice} -body {
    dict get [run $judge +middle +shift_mv=0.6] inl_fit_mv
} -result 0.594059

test empty {no transitions give no INL} -body {
    run $judge +empty
} -result {valid 0}

test single {one transition gives no INL} -body {
    run $judge +single
} -result {valid 0}

test same-code {two transitions at the same code midpoint give no INL} -body {
    run $judge +same_code
} -result {valid 0}

test overflow {more transitions than the store holds give no INL} -body {
    run $judge +overflow
} -result {valid 0}

# PLANTED BUGS
# Each patch must make the known-answer set miss.
test bug-factor2-fit {a doubled best-line deviation is caught} -body {
    misses [build judge_tb $judgeTb factor2_fit.patch]
} -result {start middle end}

test bug-sign-offset {a best-line offset of the wrong sign is caught} -body {
    misses [build judge_tb $judgeTb sign_offset.patch]
} -result {ideal start middle end}

test bug-sign-end-slope {an end-point slope turned over is caught} -body {
    misses [build judge_tb $judgeTb sign_end_slope.patch]
} -result {ideal start middle end scaled}

test bug-k-word-rounding {a half-way K word rounded down is caught} -body {
    misses [build judge_tb $judgeTb k_word_half_down.patch]
} -result {k_word_1/8192 k_word_3/8192 k_word_2/3}

# SEARCH ON A STAND-IN CHANNEL
# model/inl_tb.sv runs unchanged over +-10 mV on an ideal quantizer of 0.78125 mV steps,
# with one transition moved by a quarter step. The search resolves a step/32 (0.0244 mV),
# so the figures hold to that. With 26 transitions the best line leaves 25/26 of the move
# in the middle and 1 - 1/26 - 12.5^2/1462.5 of it at an end.
set search [build inl_tb [list [file join $root model inl_tb.sv] [file join $caseDir stub_model.sv]]]

set movedAnswers {
    none {inl_fit_mv 0 inl_end_mv 0}
    -13  {inl_fit_mv 0.166934 inl_end_mv 0.187500}
    0    {inl_fit_mv 0.187800 inl_end_mv 0.195313}
    12   {inl_fit_mv 0.166934 inl_end_mv 0.187500}
}

proc searched {{moved none} {shift_mv 0}} {
    set plusargs [list +span=0.01]
    if {$moved ne "none"} { lappend plusargs +moved=$moved +shift_mv=$shift_mv }
    set figures [run $::search {*}$plusargs]
    set result {}
    foreach name {k_word transitions decreasing_steps} {
        lappend result [dict get $figures $name]
    }
    dict for {name expected} [dict get $::movedAnswers $moved] {
        set error [expr {abs([dict get $figures $name] - $expected)}]
        lappend result [expr {$error < 0.0244 ? "within" : "off by $error"}]
    }
    return $result
}

test search-ideal {an ideal channel gives 26 transitions and an INL within the resolution} -body {
    searched
} -result {512 26 0 within within}

test search-middle {a transition moved in the middle} -body {
    searched 0 0.1953125
} -result {512 26 0 within within}

test search-start {the first transition moved up} -body {
    searched -13 0.1953125
} -result {512 26 0 within within}

test search-end {the last transition moved down} -body {
    searched 12 -0.1953125
} -result {512 26 0 within within}

test search-k-word {a test-mode count of 100 in 1024 loads the word 400} -body {
    dict get [run $search +span=0.01 +count=100] k_word
} -result 400

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
