package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set caseDir [file join $root tests cases model]
source [file join $root benches model.tcl]

proc text {name} {
    set f [open [file join $::caseDir $name]]
    set content [read $f]
    close $f
    return $content
}

# Runs a script with its one-argument puts collected, and returns what it printed as figures.
proc printed {script} {
    set ::printed {}
    rename ::puts ::model_puts
    proc ::puts {args} {
        if {[llength $args] != 1} { return [::model_puts {*}$args] }
        append ::printed [lindex $args 0] \n
    }
    set code [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::model_puts ::puts
    if {$code} { return -options $options $result }
    return [read_figures $::printed]
}

# FIGURE PARSING
# ota_ac.log is the ota_ac log of an inl bench run at ss_hot, ngspice's notes and meas lines
# included. The other logs are copies of it with the gain line changed.
test parse-known {echo lines are read, meas lines and notes are not} -body {
    set figures [read_figures [text ota_ac.log]]
    list [figure $figures ota_ac gain_db] [figure $figures ota_ac tau_ns] \
        [dict exists $figures fc2] [dict size $figures]
} -result {74.5825 18.7165 0 17}

test parse-garbled {a garbled gain fails} -body {
    figure [read_figures [text ota_ac_garbled.log]] ota_ac gain_db
} -returnCodes error -result {ota_ac printed a garbled gain_db}

test parse-nan {a gain of nan fails} -body {
    figure [read_figures [text ota_ac_nan.log]] ota_ac gain_db
} -returnCodes error -result {ota_ac printed a garbled gain_db}

test parse-missing {a log without the gain fails} -body {
    figure [read_figures [text ota_ac_missing.log]] ota_ac gain_db
} -returnCodes error -result {ota_ac printed no gain_db}

test parse-twice {a gain printed twice with two values fails} -body {
    figure [read_figures [text ota_ac_twice.log]] ota_ac gain_db
} -returnCodes error -result {ota_ac printed a garbled gain_db}

test parse-numbers {signs, exponents and integers are numbers, inf and hex are not} -body {
    set figures [read_figures "a = -1.5e-03\nb = +2\nc = .5\nd = inf\ne = 0x10\nf = -nan"]
    dict values $figures
} -result {-1.5e-03 +2 .5 garbled garbled garbled}

test drift {an offset of 2.73 mV is a drift of 2560 uV a cycle} -body {
    format %.3f [drift_uv 2.73]
} -result 2560.000

# STAND-IN BLOCKS AND MODEL
# Block figures as a corner run would print them, with K = 0.1227 and an offset of -0.05 mV.
proc block_parameters {} {
    return [dict create k 0.1227 cin_cr1 1.0 gain_db 74.6 slew_v_us 15.8 tau_ns 15.3 \
        vr1 0.8 leak 1.5e-4 leak_square 6e-4 offset_mv -0.05 offset_cmp_mv -0.3 swing 0.76]
}

# The INL model run answers from a table of runs, found by its K and drift plusargs, so a
# run with the wrong K scale or offset finds no row. A value of - leaves the figure out.
set inlTable inl_worst_first.txt
set modelText conv_short_model.txt
set commands {}

proc model_figures {command} {
    lappend ::commands $command
    if {[lindex $command 0] ne "$::root/build/model/inl"} {
        return [read_figures [text $::modelText]]
    }
    foreach arg $command {
        regexp {^\+k=(.*)$} $arg -> k
        regexp {^\+drift_uv=(.*)$} $arg -> drift
    }
    set scale [expr {round(100 * $k / 0.1227)}]
    set offset [expr {$drift * 273.0 / 256.0 / 1000.0 + 0.05}]
    set side [expr {abs($offset - 10) < 1e-9 ? "high" : abs($offset + 10) < 1e-9 ? "low" : "none"}]
    foreach line [split [text $::inlTable] \n] {
        if {[lindex $line 0] ne "k${scale}_offset$side"} continue
        set output {}
        foreach name {k_word transitions inl_end_mv inl_fit_mv} value [lrange $line 1 end] {
            if {$value ne "-"} { append output "$name = $value\n" }
        }
        return [read_figures $output]
    }
    error "no model run for k = $k, drift = $drift uV"
}

proc inl_figures {table} {
    set ::inlTable $table
    set ::commands {}
    set figures [printed inl]
    return [list [llength $::commands] [figure $figures inl inl_mv]]
}

# INL WORST OF SIX
test inl-worst-first {the worst run first} -body {
    inl_figures inl_worst_first.txt
} -result {6 0.52}

test inl-worst-last {the worst run last} -body {
    inl_figures inl_worst_last.txt
} -result {6 0.52}

test inl-runs {each run is named for its K scale and offset, and reports its figures} -body {
    set ::inlTable inl_worst_first.txt
    set figures [printed inl]
    list [figure $figures inl inl_fit_mv_k80_offsethigh] [figure $figures inl inl_end_mv_k120_offsetlow] \
        [figure $figures inl k_word_k100_offsetlow] [figure $figures inl transitions_k120_offsethigh]
} -result {0.52 0.14 496 1793}

test inl-plusargs {the block figures reach every run} -body {
    set ::inlTable inl_worst_first.txt
    set ::commands {}
    printed inl
    lrange [lindex $::commands 0] 1 end
} -result {+k=0.09816000000000001 +cin_cr1=1.0 +gain_db=74.6 +slew_v_us=15.8 +tau_ns=15.3 +vr1=0.8 +leak=1.5e-4 +leak_square=6e-4 +offset_cmp_mv=-0.3 +swing=0.76 +drift_uv=9330.40293040293}

test inl-nan {a run with an INL of nan fails} -body {
    inl_figures inl_nan.txt
} -returnCodes error -result {inl printed a garbled inl_fit_mv}

test inl-missing {a run without its INL fails} -body {
    inl_figures inl_missing.txt
} -returnCodes error -result {inl printed no inl_fit_mv}

# SHORT CONVERSIONS
# The channel deck's log and edges.txt are copied into the bench folder, where the script
# finds them. conv_lsb = |dQupper + K dQlower| / 2K. With K = 0.1227, the side with
# dQupper = -2 and dQlower = 16 reads 0.0368/0.2454 and the side with dQlower = 2 alone
# reads 1. count_error = |16 - 128 K| = 0.2944. The edge in edges.txt crosses half of the
# 1.8 V supply 3 ns after p2d falls, and 5.5 ns after it at the full supply. The log
# gives 1544 s over 386 cycles.
set dir [file join $root build tests model]
file mkdir $dir
set env(SIGNOFF_VDD) 1.8
set shortNames {conv_lsb tm_counts count_error channel_negative_mv model_positive_mv
    error_mv residue_error_mv clock_cycles edge_margin_ns cpu_s_per_cycle}

proc deck_figures {name} {
    set f [open [file join $::dir $name.log]]
    set figures [read_figures [read $f]]
    close $f
    return $figures
}

proc bench_folder {channel} {
    file copy -force [file join $::caseDir $channel] [file join $::dir conv_short.log]
    file copy -force [file join $::caseDir edges.txt] [file join $::dir edges.txt]
}

proc short_figures {channel model {command conv_short}} {
    bench_folder $channel
    set ::modelText $model
    set figures [printed $command]
    return [lmap name $::shortNames {format %.4f [figure $figures conv_short $name]}]
}

test conv-positive-worse {the positive side is the worse} -body {
    short_figures conv_short_channel.log conv_short_model.txt
} -result {1.0000 1.0000 0.2944 -600.2300 587.5000 12.5000 12.1000 386.0000 3.0000 4.0000}

test conv-negative-worse {the negative side is the worse} -body {
    short_figures conv_short_channel_swapped.log conv_short_model_swapped.txt
} -result {1.0000 1.0000 0.2944 -609.4325 600.2300 12.5000 12.2000 386.0000 3.0000 4.0000}

test conv-model-run {the model run takes the block figures} -body {
    set ::commands {}
    short_figures conv_short_channel.log conv_short_model.txt
    lindex $::commands 0
} -result [list vvp -n $root/build/model/agree.vvp +k=0.1227 +cin_cr1=1.0 +gain_db=74.6 +slew_v_us=15.8 \
    +tau_ns=15.3 +vr1=0.8 +leak=1.5e-4 +leak_square=6e-4 +offset_cmp_mv=-0.3 +swing=0.76 +drift_uv=-46.88644688644688]

test conv-no-count {a test-mode run that was not done fails} -body {
    short_figures conv_short_channel_no_count.log conv_short_model.txt
} -returnCodes error -result {conv_short printed no count}

test conv-no-result {conversions that were not done fail} -body {
    short_figures conv_short_channel_no_result.log conv_short_model.txt
} -returnCodes error -result {conv_short printed no zero_mv}

test conv-no-edges {a run that wrote no edges.txt fails} -body {
    bench_folder conv_short_channel.log
    file delete [file join $dir edges.txt]
    set ::modelText conv_short_model.txt
    printed conv_short
} -returnCodes error -match glob -result {*edges.txt*no such file*}

# PLANTED BUGS IN THE SHORT CONVERSIONS
# Each patch is applied to a copy of the script, sourced in a namespace of its own beside
# the channel decks' post step and given the same stand-ins.
proc patched {patch} {
    set copy [file join $::dir [file rootname $patch]]
    file mkdir $copy
    exec patch -s -o [file join $copy model.tcl] [file join $::root benches model.tcl] \
        [file join $::caseDir $patch]
    file copy -force [file join $::root benches channel_post.tcl] $copy
    namespace delete {*}[namespace children :: patched]
    namespace eval patched [list source [file join $copy model.tcl]]
    foreach name {block_parameters model_figures deck_figures} {
        proc patched::$name [info args ::$name] [info body ::$name]
    }
    return patched::conv_short
}

test bug-quantum-halved {a quantum of K Vr1 / N is caught} -body {
    lindex [short_figures conv_short_channel.log conv_short_model.txt [patched quantum_halved.patch]] 0
} -result 2.0000

test bug-zero-compared {the zero-input conversion compared in place of -0.6 V is caught} -body {
    lindex [short_figures conv_short_channel_swapped.log conv_short_model_swapped.txt [patched zero_compared.patch]] 0
} -result 0.1500

test bug-count-half-length {L K taken for 64 cycles is caught} -body {
    lindex [short_figures conv_short_channel.log conv_short_model.txt [patched count_half_length.patch]] 2
} -result 8.1472

test bug-edge-full-supply {edges found at the full supply are caught} -body {
    lindex [short_figures conv_short_channel.log conv_short_model.txt [patched edge_full_supply.patch]] 8
} -result 5.5000

test main-outside-signoff {the script fails outside a signoff command bench} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set code [catch {exec tclsh [file join $root benches model.tcl] inl 2>@1} output]
    array set env $saved
    list $code [lindex [split $output \n] 0]
} -result {1 {SIGNOFF_DIR is not set: this script runs as a signoff command bench}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
