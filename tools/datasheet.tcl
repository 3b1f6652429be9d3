#!/usr/bin/env tclsh
# Usage: tclsh tools/datasheet.tcl RUN-LABEL [SIGNOFF-BUILD-FOLDER]
# Writes the results tables of doc/datasheet.md from signoff's spec/values.csv and
# spec/table.md of a whole signoff run, between the RESULTS markers.

set label [lindex $argv 0]
set build [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff"}]
if {$label eq ""} {
  puts stderr "usage: tclsh tools/datasheet.tcl RUN-LABEL \[SIGNOFF-BUILD-FOLDER\]"
  exit 1
}
set corners {tt ss_cold ss_hot ff_cold}
package require csv

proc slurp {path} {
  if {![file exists $path]} {
    puts stderr "no $path: run signoff run on the configuration first"
    exit 1
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# ROWS
# Name, description, limits and flags of every [[spec]] in a configuration and its includes
proc spec_rows {config} {
  set rows {}
  set text [slurp $config]
  if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
    set rows [spec_rows $included]
  }
  foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
    set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
    set row [dict create min "" max "" unit "" stretch 0 statistic ""]
    foreach line [split $block \n] {
      if {[regexp {^(\w+)\s*=\s*"(.*)"\s*$} $line -> key value]} {
        dict set row $key $value
      } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
        dict set row $key $value
      }
    }
    dict set row stretch [expr {[dict get $row stretch] eq "true"}]
    lappend rows $row
  }
  return $rows
}

proc limit_text {row} {
  set min [dict get $row min]
  set max [dict get $row max]
  if {$min ne "" && $max ne ""} {return "$min to $max"}
  if {$min ne ""} {return "≥ $min"}
  if {$max ne ""} {return "≤ $max"}
  return ""
}

proc number {value} {
  if {abs($value) >= 100} {return [format %.1f $value]}
  if {abs($value) < 1e-9} {return 0}
  return [format %.4g $value]
}

# Figures of one row, by corner; samples give mean and sigma, or their range
proc row_cells {values name row} {
  global corners
  set cells [dict create]
  foreach corner $corners {
    set list {}
    set bounds {}
    foreach {where value} [dict get $values $name] {
      if {[regexp "^$corner, 3sigma of (\\d+) samples" $where -> count]} {
        lappend bounds $value
      } elseif {[lindex [split $where] 0] eq $corner} {
        lappend list $value
      }
    }
    if {[llength $bounds] == 2} {
      dict set cells $corner "[number [lindex $bounds 0]] to [number [lindex $bounds 1]] (mean ± 3σ of $count)"
    } elseif {![llength $list]} {
      dict set cells $corner ""
    } elseif {[llength $list] == 1} {
      dict set cells $corner [number [lindex $list 0]]
    } else {
      set count [llength $list]
      set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
      set square 0.0
      foreach value $list {set square [expr {$square + ($value - $mean) ** 2}]}
      set sigma [expr {sqrt($square / ($count - 1))}]
      if {[dict get $row statistic] eq "3sigma"} {
        dict set cells $corner "[number [expr {$mean - 3 * $sigma}]] to [number [expr {$mean + 3 * $sigma}]] (3σ of $count)"
      } else {
        dict set cells $corner "[number [tcl::mathfunc::min {*}$list]] to [number [tcl::mathfunc::max {*}$list]] ($count samples)"
      }
    }
  }
  return $cells
}

proc origin {name figure} {
  set bench [lindex [split $figure .] 0]
  if {$figure in {conv_short.conv_lsb conv_short.tm_counts}} {return "transistors against the model"}
  switch -glob -- $bench {
    inl {return "model, block runs on the schematic cells and the drawn array"}
    logic {return "RTL in Icarus"}
    flow {return "OpenROAD flow on sky130hd"}
    phasegen - comparator - comparator_offset {return "schematic"}
    ratio {return "extracted"}
    default {return "schematic, drawn integrator extracted"}
  }
}

proc read_values {path} {
  set values [dict create]
  foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
      puts stderr "unparsed line in $path: $line"
      exit 1
    }
    lassign $fields name where value
    if {![string is double -strict $value]} continue
    dict lappend values $name $where $value
  }
  return $values
}

proc status_of {tablepath} {
  set status [dict create]
  foreach line [split [slurp $tablepath] \n] {
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] >= 9} {dict set status [lindex $fields 1] [lindex $fields 8]}
  }
  return $status
}

# A residue-corrected row follows the code row whose name it extends
proc beside_code_rows {rows} {
  set names [lmap row $rows {dict get $row name}]
  set ordered {}
  foreach row $rows {
    set rowname [dict get $row name]
    if {[regsub {_residue$} $rowname {} code] && $code in $names} continue
    lappend ordered $row
    set index [lsearch -exact $names ${rowname}_residue]
    if {$index >= 0} {lappend ordered [lindex $rows $index]}
  }
  return $ordered
}

proc table {config name label} {
  global build corners
  set values [read_values $build/$name/spec/values.csv]
  set status [status_of $build/$name/spec/table.md]
  set lines {}
  lappend lines "| Row | Limit | Unit | [join $corners { | }] | Origin | Status |"
  lappend lines "|[string repeat ---| [expr {[llength $corners] + 5}]]"
  foreach row [beside_code_rows [spec_rows $config]] {
    set rowname [dict get $row name]
    set about [dict get $row about]
    set shown $about
    if {[dict get $row stretch]} {append shown " (stretch)"}
    if {![dict exists $values $rowname]} {
      lappend lines "| $shown | [limit_text $row] | [dict get $row unit] |[string repeat { |} [llength $corners]] [origin $rowname [dict get $row figure]] | no figure |"
      continue
    }
    set cells [row_cells $values $rowname $row]
    set state [expr {[dict exists $status $about] ? [dict get $status $about] : ""}]
    lappend lines "| $shown | [limit_text $row] | [dict get $row unit] | [join [lmap corner $corners {dict get $cells $corner}] { | }] | [origin $rowname [dict get $row figure]] | $state |"
  }
  return [join $lines \n]
}

# DOCUMENT
set path doc/datasheet.md
set text [slurp $path]
set begin "<!-- BEGIN RESULTS -->"
set end "<!-- END RESULTS -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
  puts stderr "$path has no $begin ... $end section"
  exit 1
}
set section "$begin
These tables are written by tools/datasheet.tcl from spec/values.csv and spec/table.md of
$label. Edit the generator, not the tables.

Channel (signoff/cicstep.toml):

[table signoff/cicstep.toml cicstep $label]

Drawn integrator (signoff/integrator.toml):

[table signoff/integrator.toml integrator $label]
"
set text "[string range $text 0 [expr {$first - 1}]]$section[string range $text $last end]"
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "wrote the results of $label into $path"
