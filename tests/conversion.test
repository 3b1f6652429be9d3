package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases conversion]
set work [file join $root build tests conversion]
file mkdir $work

# The decks' control files source counts.ctl through $ROOT, and the figures are read by the
# parser of benches/model.tcl, kept in a namespace of its own.
set env(ROOT) $root
namespace eval model [list source [file join $root benches model.tcl]]

# benches/NAME.ctl, or a copy with the patches aimed at it applied
proc control_file {name patches} {
    set ctl [file join $::root benches $name.ctl]
    foreach patch $patches {
        set path [file join $::caseDir $patch]
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line "^--- a/benches/$name.ctl" $text]} continue
        set copy [file join $::work $name.[file rootname $patch].ctl]
        exec patch -s -o $copy $ctl $path
        set ctl $copy
    }
    return $ctl
}

# The figures named, to three decimals, or missing where the value is absent or not a
# finite number. ngspice prints nan as -NAN, which Tcl would take for a number.
proc figures {output names} {
    set printed [model::read_figures $output]
    set result {}
    foreach name $names {
        if {[dict exists $printed $name] && [dict get $printed $name] ne "garbled"} {
            lappend result [format %.3f [dict get $printed $name]]
        } else {
            lappend result missing
        }
    }
    return $result
}

# KNOWN READINGS
# Each row of readings.txt sets the vectors that counts.ctl and residue.ctl leave for one
# reading. A residue of - leaves none, as a failed reading does, and nan is made as
# inf - inf.
proc readings {} {
    set f [open [file join $::caseDir readings.txt]]
    set rows [dict create]
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set rows [lindex $line 0] [lrange $line 1 end]
    }
    close $f
    return $rows
}

proc reading_lines {name} {
    lassign [dict get [readings] $name] upper lower residue done cycles
    set lines [list "let upper = $upper" "let lower = $lower" "let done_level = $done" \
        "let cycles = $cycles" "unlet residue"]
    switch -- $residue {
        - {}
        nan { lappend lines "let residue = infinite - infinite" }
        default { lappend lines "let residue = $residue" }
    }
    return $lines
}

proc control_start {title} {
    return [list "* $title" .control "let half = 0.9" "let infinite = 1e308 * 10"]
}

# Runs conversion.ctl on each reading in turn, in one deck, and returns for each its
# estimate and corrected estimate in mV and whether it left complete at 1.
proc estimates {names {patches {}}} {
    set deck [control_start "conversion.ctl on [join $names {, }]"]
    foreach name $names {
        lappend deck {*}[reading_lines $name] "let complete = 1" \
            "source [control_file conversion $patches]" \
            "unlet estimate_mv" "unlet corrected_mv" \
            "let estimate_mv = 1000 * estimate" "let corrected_mv = 1000 * corrected" \
            "echo \"estimate_$name = \$&estimate_mv\"" \
            "echo \"corrected_$name = \$&corrected_mv\"" \
            "echo \"complete_$name = \$&complete\""
    }
    lappend deck .endc .end
    set output [run_deck conversion estimates $deck]
    set result {}
    foreach name $names {
        lassign [figures $output [list estimate_$name corrected_$name complete_$name]] \
            estimate corrected complete
        lappend result [list $estimate $corrected [expr {$complete eq "missing" ? "missing" : int($complete)}]]
    }
    return $result
}

# Runs the readings through conversion.ctl as the deck's loop does, keeping each result
# as estimate_N and corrected_N, and then the bench's own control file.
proc results {bench names {patches {}}} {
    set deck [control_start "$bench.ctl on [join $names {, }]"]
    lappend deck "let complete = 1"
    set index 0
    foreach name $names {
        lappend deck {*}[reading_lines $name] "source [control_file conversion $patches]" \
            "let estimate_$index = estimate" "let corrected_$index = corrected"
        incr index
    }
    lappend deck "source [control_file $bench $patches]" .endc .end
    return [run_deck conversion $bench $deck]
}

# The bench's control file alone, on vectors given as name and value
proc bench_alone {bench vectors} {
    set deck [control_start "$bench.ctl on given estimates"]
    foreach {name value} $vectors {
        lappend deck [expr {$value eq "nan" ? "let $name = infinite - infinite" : "let $name = $value"}]
    }
    lappend deck "source [control_file $bench {}]" .endc .end
    return [run_deck conversion $bench $deck]
}

# K = 0.125, Vr1 = 0.8 V and N = 64 make one upper count 12.5 mV and one lower count
# 1.5625 mV, and a residue r (input-referred volts times cycles) adds r / N. With N = 256
# for the full conversion both counts are a quarter of that.
#   zero           1 - 6/8 = 0.25 counts      3.125 mV, + 0.016/64 V = 3.375 mV
#   positive_near  49 - 4/8 = 48.5          606.250 mV, - 0.032/64 V = 605.750 mV
#   negative_far   -49 + 2/8 = -48.75      -609.375 mV, + 0.064/64 V = -608.375 mV
#   positive_far   51 - 8/8 = 50            625.000 mV, no residue
#   negative_near  -49 + 6/8 = -48.25      -603.125 mV, no residue
#   shifted        49 - 6/8 = 48.25         603.125 mV, + 0.016/64 V = 603.375 mV
#   full           147 - 6/8 = 146.25       457.031 mV, - 0.032/256 V = 456.906 mV
set knownReadings {
    zero          {3.125 3.375}
    positive_near {606.250 605.750}
    negative_far  {-609.375 -608.375}
    positive_far  {625.000 625.000}
    negative_near {-603.125 -603.125}
    shifted       {603.125 603.375}
    full          {457.031 456.906}
}

# The readings whose estimates miss their known answer, or that clear complete
proc reading_misses {{patches {}}} {
    set names [dict keys $::knownReadings]
    set missed {}
    foreach name $names result [estimates $names $patches] {
        if {$result ne [list {*}[dict get $::knownReadings $name] 1]} { lappend missed $name }
    }
    return $missed
}

test readings-known {every known reading gives its estimates and keeps complete} -body {
    reading_misses
} -result {}

test readings-not-done {a reading with done low keeps its estimate and clears complete} -body {
    estimates not_done
} -result {{606.250 605.750 0}}

test readings-no-residue {a reading without a residue, after a good one, has no corrected estimate} -body {
    estimates {positive_near no_residue}
} -result {{606.250 605.750 1} {606.250 missing 0}}

test readings-nan {a residue of nan leaves no corrected estimate and clears complete} -body {
    estimates nan_residue
} -result {{606.250 missing 0}}

# PLANTED BUGS IN THE ESTIMATE
# Every known reading has a lower count, so K and Vr1 reach them all. The residue is zero
# in positive_far and negative_near only.
test bug-k-doubled {K doubled is caught} -body {
    reading_misses k_doubled.patch
} -result {zero positive_near negative_far positive_far negative_near shifted full}

test bug-reference-doubled {Vr1 doubled is caught} -body {
    reading_misses reference_doubled.patch
} -result {zero positive_near negative_far positive_far negative_near shifted full}

test bug-lower-sign {a lower count subtracted is caught} -body {
    reading_misses lower_sign.patch
} -result {zero positive_near negative_far positive_far negative_near shifted full}

test bug-residue-sign {a residue subtracted is caught} -body {
    reading_misses residue_sign.patch
} -result {zero positive_near negative_far shifted full}

# SHORT CONVERSIONS
# The errors are taken after the zero-input result (3.125 mV, corrected 3.375 mV).
#   near positive, far negative   603.125 - 600 = 3.125 and |-612.500 + 600| = 12.500 mV,
#                                 corrected 602.375 and -611.750 mV, errors 2.375 and 11.750
#   far positive, near negative   621.875 - 600 = 21.875 and |-606.250 + 600| = 6.250 mV,
#                                 corrected 621.625 and -606.500 mV, errors 21.625 and 6.500
set shortNames {zero_mv positive_mv negative_mv error_mv residue_zero_mv residue_positive_mv
    residue_negative_mv residue_error_mv}
set knownShort {
    {zero positive_near negative_far} {3.125 603.125 -612.500 12.500 3.375 602.375 -611.750 11.750}
    {zero positive_far negative_near} {3.125 621.875 -606.250 21.875 3.375 621.625 -606.500 21.625}
}

proc short_misses {{patches {}}} {
    set missed {}
    foreach {names known} $::knownShort {
        if {[figures [results conv_short $names $patches] $::shortNames] ne $known} {
            lappend missed [lindex $names 1]
        }
    }
    return $missed
}

test short-negative-worse {the negative error is the worse} -body {
    figures [results conv_short {zero positive_near negative_far}] $shortNames
} -result [lindex $knownShort 1]

test short-positive-worse {the positive error is the worse} -body {
    figures [results conv_short {zero positive_far negative_near}] $shortNames
} -result [lindex $knownShort 3]

# 0, +0.6 and -0.6 V with corrected estimates 0.1, 600.3 and -600.5 mV read errors of 0.2
# and 0.6 mV.
test short-given {given estimates with exact code centres} -body {
    figures [bench_alone conv_short {complete 1 estimate_0 0 estimate_1 0.6 estimate_2 -0.6
        corrected_0 0.0001 corrected_1 0.6003 corrected_2 -0.6005}] {error_mv residue_error_mv}
} -result {0.000 0.600}

test bug-zero-added {the zero-input result added instead of subtracted is caught} -body {
    short_misses zero_added.patch
} -result {positive_near positive_far}

test bug-better-pick {the smaller error kept is caught} -body {
    short_misses better_pick.patch
} -result {positive_near positive_far}

test short-not-done {a conversion not done gives no result} -body {
    figures [results conv_short {zero not_done negative_far}] $shortNames
} -result {missing missing missing missing missing missing missing missing}

test bug-done-ignored {a reading not done that keeps complete is caught} -body {
    figures [results conv_short {zero not_done negative_far} done_ignored.patch] error_mv
} -result {12.500}

test short-two-readings {a missing third conversion gives no result} -body {
    figures [results conv_short {zero positive_near}] $shortNames
} -result {missing missing missing missing missing missing missing missing}

test short-nan {a nan among the given estimates gives no result} -body {
    figures [bench_alone conv_short {complete 1 estimate_0 0 estimate_1 0.6 estimate_2 -0.6
        corrected_0 0.0001 corrected_1 nan corrected_2 -0.6005}] $shortNames
} -result {missing missing missing missing missing missing missing missing}

# FULL CONVERSION
# 457.031 - 450 = 7.031 mV, corrected 456.906 - 450 = 6.906 mV
set fullNames {result_mv error_mv residue_result_mv residue_error_mv}

test full-known {the conversion of +0.45 V} -body {
    figures [results conv_full full] $fullNames
} -result {457.031 7.031 456.906 6.906}

test bug-full-sign {an error taken against -0.45 V is caught} -body {
    figures [results conv_full full full_sign.patch] error_mv
} -result {907.031}

test full-not-done {a conversion not done gives no result} -body {
    figures [results conv_full full_not_done] $fullNames
} -result {missing missing missing missing}

test full-nan {a residue of nan gives no result} -body {
    figures [results conv_full full_nan] $fullNames
} -result {missing missing missing missing}

test full-no-estimate {no estimate at all gives no result} -body {
    figures [bench_alone conv_full {complete 1 corrected 0.45}] $fullNames
} -result {missing missing missing missing}

# SUPPLY STEP
# |603.125 - 606.250| = 3.125 mV, corrected |603.375 - 605.750| = 2.375 mV, in either order
test step-known {the second result lower} -body {
    figures [results supply_step {positive_near shifted}] {shift_mv residue_shift_mv}
} -result {3.125 2.375}

test step-other-order {the second result higher} -body {
    figures [results supply_step {shifted positive_near}] {shift_mv residue_shift_mv}
} -result {3.125 2.375}

# ngspice prints six digits.
test bug-shift-sum {the two results added is caught} -body {
    figures [results supply_step {positive_near shifted} shift_sum.patch] shift_mv
} -result {1209.380}

test step-not-done {a conversion not done gives no shift} -body {
    figures [results supply_step {positive_near not_done}] {shift_mv residue_shift_mv}
} -result {missing missing}

test step-no-residue {a conversion without a residue gives no shift} -body {
    figures [results supply_step {positive_near no_residue}] {shift_mv residue_shift_mv}
} -result {missing missing}

# DECK READOUTS
# The lines of each deck from its count reading to its results run on stand-in pins and
# integrator outputs. Row k of a case holds from 84k + 2 us (the first from 0) to
# 84k + 86 us (the last to the end of the run), around the deck's readings of run k. The
# residue r is 3 (outn - outp), with both outputs placed about 0.8 V.
set stops {conv_short 387u supply_step 171u conv_full 279u}

proc readout_lines {bench} {
    set f [open [file join $::root benches $bench.sp]]
    set text [read $f]
    close $f
    if {![regexp {\n(\* COUNTS\n.*?)\n\* (LEVEL AND DECISION EDGES|INTEGRATOR OUTPUTS)} $text -> section]} {
        error "no count reading found in benches/$bench.sp"
    }
    return [split $section \n]
}

proc pins {upper lower done} {
    set levels {}
    for {set bit 0} {$bit < 12} {incr bit} {
        lappend levels u$bit [expr {(($upper & 0xfff) >> $bit) & 1 ? 1.8 : 0}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend levels l$bit [expr {(($lower & 0x3f) >> $bit) & 1 ? 1.8 : 0}]
    }
    lappend levels done [expr {$done ? 1.8 : 0}]
    return $levels
}

# Runs the deck's readout, with the control files named in patches patched, and returns
# what ngspice printed. A map of whole lines changes the deck's own lines.
proc readout {bench case {patches {}} {changes {}}} {
    set rows {}
    foreach line [split [case_text conversion $case.txt] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend rows $line }
    }
    set stop [dict get $::stops $bench]
    set waves {}
    set slot 0
    foreach row $rows {
        lassign $row upper lower done residue
        set start [expr {$slot == 0 ? "0" : "[expr {84 * $slot + 2.001}]u"}]
        set end [expr {$slot == [llength $rows] - 1 ? $stop : "[expr {84 * $slot + 86}]u"}]
        set levels [pins $upper $lower $done]
        lappend levels outp [expr {0.8 - $residue / 6.0}] outn [expr {0.8 + $residue / 6.0}]
        foreach {pin level} $levels {
            dict lappend waves $pin "$start $level $end $level"
        }
        incr slot
    }

    set deck [list "* $bench readout on $case" "vvdd vdd 0 1.8" "rvdd vdd 0 1k"]
    dict for {pin points} $waves {
        if {$pin in {outp outn}} continue
        lappend deck "v$pin $pin 0 pwl([join $points])" "r$pin $pin 0 1k"
    }
    lappend deck ".subckt stub" "voutp outp 0 pwl([join [dict get $waves outp]])" \
        "voutn outn 0 pwl([join [dict get $waves outn]])" ".ends" "xdut stub"
    lappend deck .control "tran 100n $stop"
    foreach line [readout_lines $bench] {
        if {[dict exists $changes $line]} { set line [dict get $changes $line] }
        if {[regexp {^(\s*)source \$ROOT/benches/(\w+)\.ctl$} $line -> indent name]} {
            set line "${indent}source [control_file $name $patches]"
        }
        lappend deck $line
    }
    lappend deck .endc .end
    return [run_deck conversion ${bench}_$case $deck]
}

# The short conversions of short.txt are zero, positive_near and negative_far, and the two
# of step.txt are positive_near and shifted.
test short-deck {conv_short.sp reads its three conversions} -body {
    figures [readout conv_short short] {upper_1 lower_1 upper_2 lower_2 error_mv residue_error_mv}
} -result {49.000 -4.000 -49.000 2.000 12.500 11.750}

# With K doubled the three conversions read -6.25, 600 and -606.25 mV, so the error is
# 6.25 mV on the positive side.
test bug-k-doubled-deck {K doubled in the deck's loop is caught} -body {
    figures [readout conv_short short k_doubled.patch] error_mv
} -result {6.250}

test short-deck-not-done {conv_short.sp with done low at the second reading prints its counts and no result} -body {
    figures [readout conv_short short_not_done] {upper_1 zero_mv error_mv residue_error_mv}
} -result {49.000 missing missing missing}

test step-deck {supply_step.sp reads its two conversions} -body {
    figures [readout supply_step step] {upper_0 lower_1 shift_mv residue_shift_mv}
} -result {49.000 -6.000 3.125 2.375}

test step-deck-not-done {supply_step.sp with done low at the second reading gives no shift} -body {
    figures [readout supply_step step_not_done] {shift_mv residue_shift_mv}
} -result {missing missing}

test full-deck {conv_full.sp reads its conversion} -body {
    figures [readout conv_full full] {upper lower error_mv residue_error_mv}
} -result {147.000 -6.000 7.031 6.906}

test full-deck-not-done {conv_full.sp with done low at its reading gives no result} -body {
    figures [readout conv_full full_not_done] $fullNames
} -result {missing missing missing missing}

# TEST-MODE READOUT
# The fourth row of each short case is the test-mode run, with a count of 16.
test count-deck {conv_short.sp reads the test-mode count after the three conversions} -body {
    figures [readout conv_short short] {count upper_2 error_mv}
} -result {16.000 -49.000 12.500}

test count-not-done {a test-mode run not done prints no count and leaves the conversions' results} -body {
    figures [readout conv_short short_count_not_done] {count upper_2 error_mv}
} -result {missing -49.000 12.500}

# Without its own reading time the count would be read at the third conversion's.
test count-time-missing {a missing test-mode reading time prints no count} -body {
    figures [readout conv_short short {} {{let at = 385.9e-6} {* no test-mode reading time}}] count
} -result missing

test bug-count-unchecked {a count printed without its done check is caught} -body {
    figures [readout conv_short short_count_not_done count_unchecked.patch] count
} -result 16.000

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
