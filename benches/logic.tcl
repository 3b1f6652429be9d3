#!/usr/bin/env tclsh

# The model's analog plusargs for the exact run: no leak, gain loss, settling error,
# clipping or offset, with Vr1 = 1 V and Ci = Cr1 so that every charge is a multiple of 1/8.
set exactPlusargs {
    +exact +vr1=1.0 +ci_cr1=1.0 +gain_db=1000 +leak=0 +tau_ns=0.001 +slew_v_us=1e9
    +swing=1e6 +drift_uv=0 +offset_cmp_mv=0
}

proc runImage {image args} {
    if {![file exists $image]} {
        error "$image: no such file; run make logic first"
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "$image: vvp failed: $output"
    }
    return $output
}

# The value must be printed exactly once, as a whole number.
proc printed {output label} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^$label: (.*)\$" $line -> value]} {
            if {![string is integer -strict $value]} {
                error "$label is not a number: $line"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$label printed [llength $found] times"
    }
    return [lindex $found 0]
}

# Every output must start unknown, or the registers are initialised and the test proves nothing.
proc resetTest {image} {
    set output [runImage $image]
    puts $output
    set width  [printed $output "output bits"]
    set before [printed $output "unknown output bits before reset"]
    if {$before != $width} {
        error "only $before of $width output bits are unknown before reset"
    }
    return [printed $output "unknown output bits after reset"]
}

proc benchRun {image args} {
    set output [runImage $image {*}$args]
    puts $output
    return [printed $output failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set images [dict create -reset build/logic/reset.vvp -bench build/logic/bench.vvp]
    foreach {option value} $argv {
        if {![dict exists $images $option]} {
            puts stderr "usage: logic.tcl ?-reset IMAGE? ?-bench IMAGE?"
            exit 2
        }
        dict set images $option $value
    }
    if {[catch {
        set unknown  [resetTest [dict get $images -reset]]
        set exact    [benchRun [dict get $images -bench] {*}$exactPlusargs]
        set nominal  [benchRun [dict get $images -bench]]
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }
    puts "unknown_outputs = $unknown"
    puts "failures_exact = $exact"
    puts "failures_nominal = $nominal"
    puts "failures = [expr {$exact + $nominal}]"
}
