package require tcltest
namespace import ::tcltest::*

# The range bench's own pieces (benches/range.tcl), without transistors: the core list, the
# decks, the runs side by side with a stand-in ngspice, and the table with stand-in runs.
set root [file normalize [file join [file dirname [info script]] ..]]
set caseDir [file join $root tests cases range]
source [file join $root benches range.tcl]

set work [file join $root build tests range]
file delete -force $work
file mkdir $work

# Runs a script with its one-argument puts collected, and returns what it printed as figures.
proc printed {script} {
    set ::printed {}
    rename ::puts ::range_puts
    proc ::puts {args} {
        if {[llength $args] != 1} { return [::range_puts {*}$args] }
        append ::printed [lindex $args 0] \n
    }
    set code [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::range_puts ::puts
    if {$code} { return -options $options $result }
    return [read_figures $::printed]
}

# CORES
test cores-range {a range of cores is one core an element} -body {
    core_list 4-7
} -result {4 5 6 7}

test cores-mixed {single cores and ranges together} -body {
    core_list 0,2-3,6
} -result {0 2 3 6}

test cores-garbled {a list that is not the kernel's fails} -body {
    core_list 4-a
} -returnCodes error -result {not a core list: 4-a}

# DECKS
# conv_full.sp itself, with its two sources moved to -0.6871 V about 0.8 V
set env(SIGNOFF_HEADER) /signoff/header.spice
set env(SIGNOFF_NETLIST) /signoff/cells.spice
set env(PDK_ROOT) /opt/pdk

proc deck {folder} {
    set f [open [file join $folder range.sp]]
    set lines [split [read $f] \n]
    close $f
    return $lines
}

test deck-input {both sources move, each side by half the input} -body {
    range_deck [file join $work deck] -0.6871 [file join $root benches conv_full.sp]
    set lines [deck [file join $work deck]]
    list [lsearch -inline -regexp $lines {^vinp_source }] [lsearch -inline -regexp $lines {^vinn_source }] \
        [llength [lsearch -all -regexp $lines {1\.025|0\.575}]]
} -result {{vinp_source vinp_source 0 0.456450} {vinn_source vinn_source 0 1.143550} 0}

test deck-header {the header and the cells come right after the title} -body {
    lrange [deck [file join $work deck]] 1 2
} -result {{.include /signoff/header.spice} {.include /signoff/cells.spice}}

test deck-rest {the rest of the deck is conv_full's, with its own files written in} -body {
    set lines [deck [file join $work deck]]
    list [llength [lsearch -all -exact $lines {tran 20n 278u}]] \
        [llength [lsearch -all -exact $lines "source $root/benches/conv_full.ctl"]] \
        [llength [lsearch -all -regexp $lines {^\.include spice/}]] \
        [file exists [file join $work deck .spiceinit]]
} -result {1 1 0 1}

test deck-no-input {a deck without the two sources fails} -body {
    range_deck [file join $work deck_none] 0.1 [file join $caseDir no_input.sp]
} -returnCodes error -result "[file join $caseDir no_input.sp]: 0 of the 2 input sources found"

# SIDE BY SIDE
# A stand-in ngspice on the PATH notes its start and end in one file for all runs, prints the
# cores it may use, and fails on a deck that says fail.
set bin [file join $work bin]
file mkdir $bin
set f [open [file join $bin ngspice] w]
puts $f {#!/bin/sh
echo "start $PWD" >> ../events.txt
sleep 0.3
taskset -pc $$ | sed 's/.*: /cores = /'
echo "end $PWD" >> ../events.txt
if grep -q fail "$2"; then exit 1; fi
exit 0}
close $f
file attributes [file join $bin ngspice] -permissions 0755
set env(PATH) "$bin:$env(PATH)"

proc side_by_side {count cores {failing {}}} {
    set base [file join $::work side]
    file delete -force $base
    set folders {}
    for {set index 0} {$index < $count} {incr index} {
        set folder [file join $base [format run_%02d $index]]
        file mkdir $folder
        set f [open [file join $folder range.sp] w]
        puts $f [expr {$index in $failing ? "* fail" : "* pass"}]
        close $f
        lappend folders $folder
    }
    set failed [run_side_by_side $folders $cores]
    set most 0
    set running 0
    set f [open [file join $base events.txt]]
    foreach line [split [string trim [read $f]] \n] {
        incr running [expr {[lindex $line 0] eq "start" ? 1 : -1}]
        if {$running > $most} {set most $running}
    }
    close $f
    set seen {}
    foreach folder $folders {
        set figures [log_figures [file join $folder range.log]]
        lappend seen [dict get $figures cores]
    }
    return [list [lmap folder $failed {file tail $folder}] $most [lsort -unique $seen]]
}

set twoCores [lrange [allowed_cores] 0 1]

test side-by-side {five runs on two cores: never more than two at once, each alone on a core} -body {
    printed {set result [side_by_side 5 $twoCores]}
    set result
} -result [list {} [llength $twoCores] [lsort $twoCores]]

test side-by-side-failure {a run that fails is returned and the others still run} -body {
    printed {set result [side_by_side 4 $twoCores {2}]}
    set result
} -result [list run_02 [llength $twoCores] [lsort $twoCores]]

# TABLE
# Stand-in block figures and model runs. With K = 0.12308 a quantum is 0.76925 mV. At +0.45 V
# the model's lower is 2 above the channel's, -1 quantum, and its residue-corrected result
# (144.25 · 0.8 - 0.036) / 256 V = 450.640625 mV. At -0.344 V the channel's lower is 4 above,
# 2 quanta, a miss.
# leak_square and swing are there for a model.tcl whose plusargs pass them.
set parameters [dict create k 0.12308 cin_cr1 1.0 gain_db 76.2 slew_v_us 18.3 tau_ns 12.3 \
    vr1 0.7995 leak 1.2e-4 leak_square 0.0 offset_mv 0.45 offset_cmp_mv -0.3 swing 1.2]
set commands {}

proc model_figures {command} {
    lappend ::commands $command
    set vin [string range [lindex $command end] 5 end]
    set f [open [file join $::caseDir model_runs.txt]]
    set lines [split [read $f] \n]
    close $f
    foreach line $lines {
        if {[string index $line 0] eq "#" || [lindex $line 0] != $vin} continue
        lassign $line - upper lower result vout
        return [read_figures "upper = $upper\nlower = $lower\nresult = $result\nvout = $vout"]
    }
    error "no model run at $vin V"
}

proc table {inputs logs} {
    set ::dir [file join $::work table]
    file delete -force $::dir
    set folders {}
    foreach log $logs {
        set folder [file join $::dir [format run_%02d [llength $folders]]]
        file mkdir $folder
        file copy [file join $::caseDir $log] [file join $folder range.log]
        lappend folders $folder
    }
    return [printed {range_table $inputs $folders $::parameters}]
}

test table-met {one input within a quantum} -body {
    set figures [table {0.45} {met.log}]
    lmap key {upper_0 lower_0 model_lower_0 model_result_mv_0 model_residue_mv_0 lsb_0
        residue_lsb_0 cpu_s_per_cycle_0 misses} {format %.4f [figure $figures range $key]}
} -result {145.0000 -8.0000 -6.0000 450.7812 450.6406 -1.0000 -0.4922 0.8220 0.0000}

test table-miss {a difference beyond a quantum is counted and stays in the table} -body {
    set figures [table {0.45 -0.344} {met.log miss.log}]
    set f [open [file join $::dir range.csv]]
    set rows [llength [split [string trim [read $f]] \n]]
    close $f
    list [format %.4f [figure $figures range lsb_1]] [format %.4f [figure $figures range residue_lsb_1]] \
        [figure $figures range misses] [format %.4f [figure $figures range worst_lsb]] $rows
} -result {2.0000 3.6074 1 2.0000 3}

# The block figures go as benches/model.tcl passes them to its own model runs.
test table-plusargs {the model runs with the block figures and the input} -body {
    set ::commands {}
    table {0.45} {met.log}
    set command [lindex $::commands 0]
    list [lrange $command 0 2] [lrange $command 3 end-2] [lrange $command end-1 end] \
        [lsearch -inline [plusargs $::parameters] +k=*]
} -result [list [list vvp -n $root/build/model/range.vvp] [plusargs $parameters] \
    {+drift_uv=421.97802197802196 +vin=0.45} +k=0.12308]

test table-not-done {a run that printed no result fails} -body {
    table {0.45 -0.344} {met.log not_done.log}
} -returnCodes error -result {run_01 printed no result_mv}

test table-model-result {a model result that is not 4096·upper + 512·lower fails} -body {
    table {0.3} {met.log}
} -returnCodes error -result {model result 400000 at 0.3 V is not 4096·upper + 512·lower}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
