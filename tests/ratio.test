package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set fixture [file join $root tests cases ratio ideal_integrator.spice]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Runs benches/ratio.sp on the ideal stand-in with the given values (fF) and returns the
# figures it printed as a dict. A fixture edit (a regsub on its text) can break it.
proc ratio {cin cr1 unit cx {edit {}}} {
    set directory [makeDirectory ratio_run]
    set f [open $::fixture]
    set stand_in [read $f]
    close $f
    if {$edit ne ""} { regsub -line -all $edit $stand_in {} stand_in }

    set f [open [file join $::root benches ratio.sp]]
    set lines [split [read $f] \n]
    close $f
    set deck [linsert $lines 1 \
        ".param vdd=1.8 cin=${cin}f cr1=${cr1}f unit=${unit}f cx=${cx}f" $stand_in]
    set path [file join $directory ratio.sp]
    set f [open $path w]
    puts $f [join $deck \n]
    close $f

    catch {exec ngspice -b $path 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} { return missing }
    return [format %.2f [dict get $figures $name]]
}

test equal-banks {equal input and DAC1 banks give no error and K = 1/8} -body {
    set figures [ratio 100 100 50 0]
    list [figure $figures error_mv] [format %.4f [dict get $figures k]] [figure $figures split_ff]
} -result {0.00 0.1250 0.00}

test input-high {an input bank 2% over DAC1 reads 12 mV high at 0.6 V} -body {
    figure [ratio 102 100 50 0] error_mv
} -result 12.00

test dac1-high {DAC1 2% over the input bank reads low, by 600 (1/1.02 - 1) mV} -body {
    figure [ratio 100 102 50 0] error_mv
} -result -11.76

test split-known {10 fF on each split node is found, and K falls to 50^2/210/100} -body {
    set figures [ratio 100 100 50 10]
    list [figure $figures split_ff] [format %.4f [dict get $figures k]]
} -result {10.00 0.1190}

test split-scale {twice the parasitic reads twice} -body {
    figure [ratio 100 100 50 20] split_ff
} -result 20.00

test dac1-open {a DAC1 bank cut from its reference prints no figure} -body {
    set figures [ratio 100 100 50 0 {^sr1h[pn] .*$}]
    list [figure $figures error_mv] [figure $figures k]
} -result {missing missing}

test no-integrator {a deck without the integrator prints no figure} -body {
    figure [ratio 100 100 50 0 {^.*$}] error_mv
} -result missing

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
