package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set caseDir [file join $root tests cases residue]
set work [file join $root build tests residue]
file mkdir $work
set f [open [file join $work .spiceinit] w]
puts $f "set num_threads=1\nset ngbehavior=hsa"
close $f

# Runs benches/residue.ctl at each time on a stand-in for outp and outn, and returns the
# residues, or missing.
proc residues {case times} {
    set f [open [file join $::caseDir $case.spice]]
    set deck [list "* residue.ctl on $case" [read $f] .control "tran 10n 3u"]
    close $f
    set reading 0
    foreach time $times {
        lappend deck "let residue_at = $time" "source [file join $::root benches residue.ctl]" \
            "echo \"residue_$reading = \$&residue\""
        incr reading
    }
    lappend deck .endc .end
    set f [open [file join $::work $case.sp] w]
    puts $f [join $deck \n]
    close $f

    set here [pwd]
    cd $::work
    catch {exec ngspice -b $case.sp 2>@1} output
    cd $here
    set result {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[regexp -line "^residue_$index = (\\S+)$" $output -> value] && [string is double -strict $value]} {
            lappend result [format %.4f $value]
        } else {
            lappend result missing
        }
    }
    return $result
}

# outp and outn sit at 0.9 and 0.7 V to 1 us, at 0.75 and 0.85 V to 2 us, then both at
# 0.8 V, so the residue 3 (outn - outp) is -0.6, +0.3 and 0 V.
test known {three readings with both signs and zero} -body {
    residues outputs {0.5u 1.5u 2.5u}
} -result {-0.6000 0.3000 0.0000}

test other-order {the same readings in the other order} -body {
    residues outputs {2.5u 1.5u 0.5u}
} -result {0.0000 0.3000 -0.6000}

test no-outn {a missing output gives no residue} -body {
    residues no_outn {0.5u}
} -result {missing}

test after-the-run {a reading past the end gives no residue, after a good one} -body {
    residues outputs {1.5u 5u}
} -result {0.3000 missing}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
