#!/usr/bin/env tclsh

# A sample at the threshold counts as high, so an edge through such a sample is kept.
proc crossings {times values threshold} {
    set result {}
    set previous [lindex $values 0]
    set previousTime [lindex $times 0]
    set high [expr {$previous >= $threshold}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($value >= $threshold) != $high} {
            set high [expr {!$high}]
            if {$value == $previous} {
                set at $time
            } else {
                set fraction [expr {($threshold - $previous) / ($value - $previous)}]
                set at [expr {$previousTime + $fraction * ($time - $previousTime)}]
            }
            lappend result [list $at [expr {$high ? "rise" : "fall"}]]
        }
        set previous $value
        set previousTime $time
    }
    return $result
}

proc readColumns {path} {
    set channel [open $path r]
    set header [gets $channel]
    if {[llength $header] < 3 || [lindex $header 0] ne "time"} {
        close $channel
        error "$path: no header with time, p2d and at least one edge column"
    }
    set columns [llength $header]
    set data [dict create]
    foreach name $header { dict set data $name {} }
    set line 1
    while {[gets $channel row] >= 0} {
        incr line
        if {[string trim $row] eq ""} continue
        if {[llength $row] != $columns} {
            close $channel
            error "$path:$line: $columns columns expected"
        }
        foreach name $header value $row {
            if {![string is double -strict $value]} {
                close $channel
                error "$path:$line: not a number: $value"
            }
            dict lappend data $name $value
        }
    }
    close $channel
    return [list $header $data]
}

# Margin of one edge: time since p2d fell, or minus the time since p2d rose
# when the edge lands while p2d is high.
proc edgeMargin {path threshold} {
    lassign [readColumns $path] header data
    set times [dict get $data time]
    set phase [crossings $times [dict get $data [lindex $header 1]] $threshold]
    if {[llength $phase] == 0} { error "$path: p2d never switches" }
    set firstFall ""
    foreach edge $phase {
        if {[lindex $edge 1] eq "fall"} { set firstFall [lindex $edge 0]; break }
    }
    if {$firstFall eq ""} { error "$path: p2d never falls" }

    set worst ""
    set count 0
    foreach name [lrange $header 2 end] {
        foreach edge [crossings $times [dict get $data $name] $threshold] {
            set at [lindex $edge 0]
            if {$at <= $firstFall} continue
            set lastFall ""
            set lastRise ""
            foreach phaseEdge $phase {
                lassign $phaseEdge phaseAt direction
                if {$phaseAt > $at} break
                if {$direction eq "fall"} { set lastFall $phaseAt } else { set lastRise $phaseAt }
            }
            if {$lastRise ne "" && $lastRise > $lastFall} {
                set margin [expr {$lastRise - $at}]
            } else {
                set margin [expr {$at - $lastFall}]
            }
            incr count
            if {$worst eq "" || $margin < $worst} { set worst $margin }
        }
    }
    if {$count == 0} { error "$path: no level or decision edge after p2d first fell" }
    return $worst
}

# CPU seconds of the transient over the clock cycles that the deck says it ran
proc cpuPerCycle {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Transient analysis time = ([0-9.eE+-]+)\s*$} $text -> seconds]} {
        error "$path: no transient analysis time"
    }
    if {![regexp -line {^clock_cycles = ([0-9]+)\s*$} $text -> cycles] || $cycles == 0} {
        error "$path: no clock_cycles line"
    }
    if {![string is double -strict $seconds]} { error "$path: not a number: $seconds" }
    return [expr {double($seconds) / $cycles}]
}

if {[info exists argv0] && [file tail $argv0] eq "channel_post.tcl"} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "channel_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    set failed 0
    if {[catch {edgeMargin [file join $env(SIGNOFF_DIR) edges.txt] [expr {$env(SIGNOFF_VDD) / 2.0}]} margin]} {
        puts stderr "channel_post: $margin"
        set failed 1
    } else {
        puts [format "edge_margin_ns = %.3f" [expr {$margin * 1e9}]]
    }
    if {[catch {cpuPerCycle [file join $env(SIGNOFF_DIR) run.log]} cpu]} {
        puts stderr "channel_post: $cpu"
        set failed 1
    } else {
        puts [format "cpu_s_per_cycle = %.2f" $cpu]
    }
    exit $failed
}
