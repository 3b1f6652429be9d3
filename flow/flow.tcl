#!/usr/bin/env tclsh

# Reads the "figure NAME VALUE" lines of flow/sta.tcl, every name given exactly once.
proc timingFigures {report names} {
    set figures [dict create]
    foreach line [split $report \n] {
        if {[regexp {^figure (\w+) (.*)$} $line -> name value]} {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
                error "unparsed figure: $line"
            }
            # OpenSTA gives 1e30 where no path was timed.
            if {abs($value) > 1e20} {
                error "no path timed: $line"
            }
            if {[dict exists $figures $name]} {
                error "$name printed twice"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the timing report"
        }
    }
    return $figures
}

# The last count that the detailed router prints is the one left in the layout.
proc routeViolations {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count ""
    foreach line [split $text \n] {
        regexp {Number of violations = (\d+)} $line -> count
    }
    if {$count eq ""} {
        error "no violation count in $path"
    }
    return $count
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set work [file join $root build flow]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work PROJECT_ROOT=$root NUM_CORES=2]

    # FLOW
    # Every run starts empty, so a stale report can never stand in for a missing one.
    file delete -force $work
    if {[catch {exec {*}$make >@ stdout 2>@ stderr} message]} {
        fail "the flow stopped: $message"
    }

    # TIMING AND ROUTING
    if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow sta.tcl] 2>@ stderr} report]} {
        fail "timing could not be read: $report"
    }
    puts $report
    if {[catch {
        set figures [timingFigures $report {setup_slow setup_fast hold_slow hold_fast antenna_nets}]
        set drc [routeViolations [file join $work logs sky130hd sequencer base 5_2_route.log]]
    } message]} {
        fail $message
    }

    # FIGURES
    set setup [expr {min([dict get $figures setup_slow], [dict get $figures setup_fast])}]
    set hold  [expr {min([dict get $figures hold_slow], [dict get $figures hold_fast])}]
    set antennas [dict get $figures antenna_nets]
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "drc_violations = $drc"
    puts "antenna_nets = $antennas"
    puts "violations = [expr {$drc + $antennas}]"
}
