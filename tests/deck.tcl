# Writes a deck into build/tests/FOLDER beside a .spiceinit like the one signoff writes,
# runs ngspice on it there and returns what ngspice printed.
proc run_deck {folder name lines} {
    set work [file join $::root build tests $folder]
    file mkdir $work
    set f [open [file join $work .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa"
    close $f
    set f [open [file join $work $name.sp] w]
    puts $f [join $lines \n]
    close $f

    set here [pwd]
    cd $work
    catch {exec ngspice -b $name.sp 2>@1} output
    cd $here
    return $output
}

# The figures printed as "name = value", each formatted, or missing, or garbled for a value
# that is not a finite decimal (Tcl takes nan and inf as doubles)
proc figure_values {output names {format %g}} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            lappend result missing
        } elseif {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            lappend result [format $format $value]
        } else {
            lappend result garbled
        }
    }
    return $result
}

# The same, with a garbled value read as missing
proc printed_figures {output names {format %g}} {
    return [lmap value [figure_values $output $names $format] {
        if {$value eq "garbled"} { string cat missing } else { string cat $value }
    }]
}

proc case_text {folder name} {
    set f [open [file join $::root tests cases $folder $name]]
    set text [read $f]
    close $f
    return $text
}

# The lines of a bench deck that start with one of the given element names, with their
# continuation lines
proc deck_lines {bench elements} {
    set f [open [file join $::root benches $bench.sp]]
    set lines {}
    set inside 0
    foreach line [split [read $f] \n] {
        if {[string match "+*" $line]} {
            if {$inside} { lappend lines $line }
            continue
        }
        # the first word by pattern, because a deck line need not be a Tcl list
        set first ""
        regexp {^(\S+)} $line -> first
        set inside [expr {$first in $elements}]
        if {$inside} { lappend lines $line }
    }
    close $f
    return $lines
}
