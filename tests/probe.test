package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests deck.tcl]
set caseDir [file join $root tests cases probe]
set work [file join $root build tests probe]
file mkdir $work

# The probe lines source benches/loop.ctl and the readout through $ROOT.
set env(ROOT) $root

# The file of benches that a patch in tests/cases/probe is aimed at, and a copy of it with
# the patch applied
proc patched {patch} {
    set path [file join $::caseDir $patch]
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^--- a/benches/(\S+)$} $text -> target]} {
        error "no target file in $patch"
    }
    set copy [file join $::work [file rootname $patch].[file tail $target]]
    exec patch -s -o $copy [file join $::root benches $target] $path
    return [list $target $copy]
}

# The deck's probe subcircuit, and its control lines from the first alter after op to the
# end of the control section
proc probe_lines {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {\n(\.subckt probe .*?\n\.ends)\n} $text -> probe]} {
        error "no probe subcircuit in $path"
    }
    if {![regexp {\n\.control\n(.*?)\n\.endc\n} $text -> control]} {
        error "no control section in $path"
    }
    set lines {}
    set state before_op
    foreach line [split $control \n] {
        switch -- $state {
            before_op { if {[regexp {^op\s*$} $line]} { set state before_alter } }
            before_alter {
                if {[regexp {^alter\s} $line]} {
                    set state inside
                    lappend lines $line
                }
            }
            inside { lappend lines $line }
        }
    }
    if {$state ne "inside"} { error "no alter line after op in $path" }
    return [list $probe $lines]
}

# A single-ended loop of tests/cases/loop as a subcircuit between the probe's sides a and b,
# with the amplifier output e
proc loop_subckt {name case} {
    set lines [list ".subckt $name a b e"]
    foreach line [split [string trim [case_text loop $case.spice]] \n] {
        if {![string match "xpr *" $line]} { lappend lines $line }
    }
    lappend lines .ends
    return [join $lines \n]
}

# The network of tests/cases/probe/BENCH.spice with the known loops loop2 and loop1 in the
# deck's two networks. Edits rename a node (rename OLD NEW) or drop an element (drop NAME).
proc network {bench loop2 loop1 edits} {
    set text [case_text probe $bench.spice]
    set lines {}
    set used {}
    foreach line [split [string trim $text] \n] {
        set words [split $line]
        set keep 1
        foreach edit $edits {
            lassign $edit action old new
            switch -- $action {
                drop { set found [expr {[lindex $words 0] eq $old}] }
                rename { set found [expr {$old in $words}] }
                default { error "unknown edit $edit" }
            }
            if {!$found} continue
            lappend used $edit
            if {$action eq "drop"} {
                set keep 0
            } else {
                set words [lmap word $words {expr {$word eq $old ? $new : $word}}]
            }
        }
        if {$keep} { lappend lines [join $words] }
    }
    foreach edit $edits {
        if {$edit ni $used} { error "$edit finds nothing in $bench.spice" }
    }
    return [list [loop_subckt loop2 $loop2] [loop_subckt loop1 $loop1] [join $lines \n]]
}

# Runs the deck's probe lines on its network and returns what ngspice printed. A patch is
# applied to a copy of the deck, or of a control file that the lines source.
proc run_probe {bench name loop2 loop1 {patch {}} {edits {}}} {
    set deck [file join $::root benches $bench.sp]
    set sources {}
    if {$patch ne ""} {
        lassign [patched $patch] target copy
        if {$target eq "$bench.sp"} {
            set deck $copy
        } else {
            set sources [list "source \$ROOT/benches/$target" "source $copy"]
        }
        append name .[file rootname $patch]
    }
    lassign [probe_lines $deck] probe lines
    if {$sources ne ""} {
        set edited [lmap line $lines {string map $sources $line}]
        if {$edited eq $lines} { error "$bench.sp does not source [lindex $sources 0]" }
        set lines $edited
    }
    set deck [list "* probe lines of $bench, $name" $probe {*}[network $bench $loop2 $loop1 $edits] \
        .control {*}$lines .endc .end]
    return [run_deck probe ${bench}_$name $deck]
}

# The figures, from the names given, that are missing or miss their known value. A tolerance
# with a percent sign is relative.
proc misses {output known} {
    set missed {}
    dict for {name expected} $known {
        lassign $expected value tolerance
        set figure [lindex [printed_figures $output [list $name]] 0]
        if {[string match *% $tolerance]} {
            set limit [expr {abs($value) * [string trimright $tolerance %] / 100.0}]
        } else {
            set limit $tolerance
        }
        if {![string is double -strict $figure] || abs($figure - $value) > $limit} {
            lappend missed $name
        }
    }
    return $missed
}

# KNOWN LOOPS
# The crossovers (MHz) and margins (degrees) of tests/loop.test, held as there to 0.5% and
# 0.3 degrees. The antisymmetric drive of two equal copies gives the differential half
# circuit the single-ended answer. The OTA gain of ota_ac.sp reads the amplifier of the
# integrating network, A0 / (1 + jf / 2 MHz) or its square for three_pole: 60 dB (66.021 dB
# for A0 = 2000) and 894.43 at 1 MHz (1788.85, and 800 for three_pole).
set knownLoops {
    two_pole    {2.86321 35.135 60 894.43}
    double_gain {4.25437 25.313 66.021 1788.85}
    three_pole  {2.22948 -5.954 60 800}
    light_load  {2.86322 35.036 60 894.43}
}

proc crossover {loop} { list [lindex [dict get $::knownLoops $loop] 0] 0.5% }
proc margin {loop} { list [lindex [dict get $::knownLoops $loop] 1] 0.3 }

proc known {bench loop2 loop1} {
    lassign [lrange [dict get $::knownLoops $loop2] 1 end] margin2 gain2 ugf2
    set margin1 [lindex [dict get $::knownLoops $loop1] 1]
    switch -- $bench {
        ota_ac {
            return [dict create gain_db [list $gain2 0.01] ugf_mhz [list $ugf2 0.1%] \
                crossover_mhz [crossover $loop2] pm_deg [margin $loop2] \
                crossover_sample_mhz [crossover $loop1] pm_sample_deg [margin $loop1]]
        }
        cmfb_loop {
            set worse [expr {min($margin1, $margin2)}]
            return [dict create crossover_p2_mhz [crossover $loop2] pm_p2_deg [margin $loop2] \
                crossover_p1_mhz [crossover $loop1] pm_p1_deg [margin $loop1] pm_deg [list $worse 0.3]]
        }
    }
}

# The figures of a run of the deck's probe lines that miss the known loops
proc probe_misses {bench name loop2 loop1 {patch {}}} {
    misses [run_probe $bench $name $loop2 $loop1 $patch] [known $bench $loop2 $loop1]
}

# The figures of a run with an edited network: those named, as printed, and the others that
# miss the known loops
proc without {bench name edits names {patch {}}} {
    set output [run_probe $bench $name two_pole double_gain $patch $edits]
    set rest [dict remove [known $bench two_pole double_gain] {*}$names]
    list [printed_figures $output $names] [misses $output $rest]
}

# OTA_AC.SP
test ota-known {ota_ac.sp, two_pole integrating and double_gain sampling} -body {
    probe_misses ota_ac known two_pole double_gain
} -result {}

test ota-known-other {ota_ac.sp, three_pole integrating and light_load sampling} -body {
    probe_misses ota_ac known_other three_pole light_load
} -result {}

test ota-no-gate {ota_ac.sp without the gate node gn2 gives no gain and no integrating loop} -body {
    without ota_ac no_gate {{rename gn2 gate}} {gain_db ugf_mhz crossover_mhz pm_deg}
} -result {{missing missing missing missing} {}}

test ota-no-probe {ota_ac.sp without the probe xprp2 gives no integrating loop} -body {
    without ota_ac no_probe {{drop xprp2}} {crossover_mhz pm_deg}
} -result {{missing missing} {}}

test ota-no-sum-sample {ota_ac.sp without the summing node sumn1 gives no sampling loop} -body {
    without ota_ac no_sum_sample {{rename sumn1 sum}} {crossover_sample_mhz pm_sample_deg}
} -result {{missing missing} {}}

test ota-no-probe-sample {ota_ac.sp without the probe xprn1 gives no sampling loop} -body {
    without ota_ac no_probe_sample {{drop xprn1}} {crossover_sample_mhz pm_sample_deg}
} -result {{missing missing} {}}

# CMFB_LOOP.SP
test cmfb-known {cmfb_loop.sp, double_gain in p2 and two_pole in p1} -body {
    probe_misses cmfb_loop known double_gain two_pole
} -result {}

test cmfb-known-other {cmfb_loop.sp, two_pole in p2 and three_pole in p1} -body {
    probe_misses cmfb_loop known_other two_pole three_pole
} -result {}

test cmfb-no-gate {cmfb_loop.sp without the node cmcx2 gives no p2 loop} -body {
    without cmfb_loop no_gate {{rename cmcx2 gate}} {crossover_p2_mhz pm_p2_deg pm_deg}
} -result {{missing missing missing} {}}

test cmfb-no-probe {cmfb_loop.sp without the probe xprc2 gives no p2 loop} -body {
    without cmfb_loop no_probe {{drop xprc2}} {crossover_p2_mhz pm_p2_deg pm_deg}
} -result {{missing missing missing} {}}

test cmfb-no-cmc-p1 {cmfb_loop.sp without the node cmc1 gives no p1 loop} -body {
    without cmfb_loop no_cmc_p1 {{rename cmc1 cmc}} {crossover_p1_mhz pm_p1_deg pm_deg}
} -result {{missing missing missing} {}}

test cmfb-no-probe-p1 {cmfb_loop.sp without the probe xprc1 gives no p1 loop} -body {
    without cmfb_loop no_probe_p1 {{drop xprc1}} {crossover_p1_mhz pm_p1_deg pm_deg}
} -result {{missing missing missing} {}}

# PLANTED BUGS
test bug-current-phase {ota_ac.sp with the n side's current in phase is caught} -body {
    probe_misses ota_ac known two_pole double_gain current_phase.patch
} -result {crossover_mhz pm_deg}

test bug-voltage-phase {ota_ac.sp with the n side's voltage in phase is caught} -body {
    probe_misses ota_ac known two_pole double_gain voltage_phase.patch
} -result {crossover_sample_mhz pm_sample_deg}

test bug-ib-half {ota_ac.sp with ib not halved is caught} -body {
    probe_misses ota_ac known two_pole double_gain ib_half.patch
} -result {crossover_mhz pm_deg}

test bug-va-network {ota_ac.sp reading va of the integrating network from the sampling one is caught} -body {
    probe_misses ota_ac known two_pole double_gain va_network.patch
} -result {crossover_mhz pm_deg}

test bug-gain-half {ota_ac.sp with the OTA gain over the full differential input is caught} -body {
    probe_misses ota_ac known two_pole double_gain gain_half.patch
} -result {gain_db ugf_mhz}

test bug-ib-sign {cmfb_loop.sp with the p2 probe current negated is caught} -body {
    probe_misses cmfb_loop known double_gain two_pole ib_sign.patch
} -result {crossover_p2_mhz pm_p2_deg pm_deg}

test bug-shunt-phase {cmfb_loop.sp reading the p1 current run at cmc2 is caught} -body {
    probe_misses cmfb_loop known double_gain two_pole shunt_phase.patch
} -result {crossover_p1_mhz pm_p1_deg}

test bug-phases-swapped {cmfb_loop.sp with the phases' net numbers swapped is caught} -body {
    probe_misses cmfb_loop known double_gain two_pole phases_swapped.patch
} -result {crossover_p2_mhz pm_p2_deg crossover_p1_mhz pm_p1_deg}

# Without its probe the sampling network's loop then reads a number.
test bug-stale-readings {loop.ctl keeping the readings of the network before is caught} -body {
    set figures [lindex [without ota_ac no_probe_sample {{drop xprn1}} \
        {crossover_sample_mhz pm_sample_deg} stale_readings.patch] 0]
    lmap figure $figures {string is double -strict $figure}
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
