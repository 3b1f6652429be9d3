#!/usr/bin/env tclsh
# Usage: tclsh benches/range.tcl, as the command bench range of range/range.toml (make range)

# The model against the transistors over the input range, outside CI. Each input is a full
# conversion (N = 256, M = 16, the conv_full sequence) on transistors, behind the corner's
# header and cell netlist, one ngspice run to an input and up to four side by side, one to
# a core. The model then converts the same inputs with the block parameters of the corner,
# taken by the block decks of benches/model.tcl, and the two are compared in lower-step
# quanta 2 K Vr1 / N, as the conv_short bench compares them.
source [file join [file dirname [file normalize [info script]]] model.tcl]

# INPUTS
# Differential, in V, at the common mode of 0.8 V. They start from the grid -0.6871 + 0.0858 i
# (i = 0 to 16), which spans the range at a step that is no multiple of a quantum, and each
# is moved by the fewest 0.1 mV steps (up first) that put it 0.25 to 0.75 of a quantum
# (0.78125 mV, 2 K Vr1 / N at the nominal K) above a nominal code centre, so that no code
# hides the analog error. RANGE_INPUTS in the environment replaces them, for a trial run.
set inputs {-0.6871 -0.6013 -0.5154 -0.4299 -0.3440 -0.2581 -0.1723 -0.0865 -0.0005
    0.0849 0.1708 0.2567 0.3425 0.4284 0.5143 0.5998 0.6857}

# At most this many ngspice runs at a time, each alone on one of the cores this process may use
set most_runs 4

# The cores in this process's affinity list (taskset -c), from /proc/self/status
proc allowed_cores {} {
  set status [open /proc/self/status]
  set text [read $status]
  close $status
  if {![regexp -line {^Cpus_allowed_list:\s*(\S+)\s*$} $text -> list]} {
    error "no Cpus_allowed_list in /proc/self/status"
  }
  return [core_list $list]
}

# A list such as 0,2-3 or 4-7, as the kernel writes it, one core an element
proc core_list {list} {
  set cores {}
  foreach part [split $list ,] {
    if {[regexp {^(\d+)-(\d+)$} $part -> first last]} {
      for {set core $first} {$core <= $last} {incr core} {lappend cores $core}
    } elseif {[regexp {^\d+$} $part]} {
      lappend cores $part
    } else {
      error "not a core list: $list"
    }
  }
  return $cores
}

# DECKS
# The conv_full deck (source, normally benches/conv_full.sp) with its two input sources
# moved to the input, each side at 0.8 V ± vin/2, written as range.sp in folder. A deck
# whose sources are not found as expected stops the run.
proc range_deck {folder vin source} {
  global env
  set lines [deck_lines $source]
  set moved 0
  set out {}
  foreach line $lines {
    if {[regexp {^(vinp_source vinp_source 0) \S+$} $line -> head]} {
      set line "$head [format %.6f [expr {0.8 + $vin / 2.0}]]"
      incr moved
    } elseif {[regexp {^(vinn_source vinn_source 0) \S+$} $line -> head]} {
      set line "$head [format %.6f [expr {0.8 - $vin / 2.0}]]"
      incr moved
    }
    lappend out $line
  }
  if {$moved != 2} {
    error "$source: $moved of the 2 input sources found"
  }
  file mkdir $folder
  set deck [open $folder/range.sp w]
  puts $deck "* cicstep range run: full conversion of $vin V ([file tail $source] with its input moved)"
  puts $deck ".include $env(SIGNOFF_HEADER)"
  puts $deck ".include $env(SIGNOFF_NETLIST)"
  foreach line [lrange $out 1 end] {
    puts $deck $line
  }
  close $deck
  set init [open $folder/.spiceinit w]
  puts $init "set num_threads=1"
  close $init
}

# SIDE BY SIDE
# Starts a run on each free core, and another as each ends. A run's output goes to its
# folder's range.log. Returns the folders whose ngspice failed.
proc run_side_by_side {folders cores} {
  global range_state
  set range_state(failed) {}
  set range_state(running) 0
  set queue $folders
  while {[llength $queue] > 0 || $range_state(running) > 0} {
    while {[llength $queue] > 0 && [llength $cores] > 0} {
      set folder [lindex $queue 0]
      set queue [lrange $queue 1 end]
      set core [lindex $cores 0]
      set cores [lrange $cores 1 end]
      set here [pwd]
      cd $folder
      set pipe [open |[list env OMP_NUM_THREADS=1 taskset -c $core ngspice -b range.sp 2>@1] r]
      cd $here
      set log [open $folder/range.log w]
      fconfigure $pipe -blocking 0
      fileevent $pipe readable [list range_output $pipe $log $folder $core]
      incr range_state(running)
      puts "range: started [file tail $folder] on core $core"
    }
    vwait range_state(ended)
    lappend cores $range_state(ended)
  }
  return $range_state(failed)
}

proc range_output {pipe log folder core} {
  global range_state
  if {[gets $pipe line] >= 0} {
    puts $log $line
    return
  }
  if {![eof $pipe]} return
  fconfigure $pipe -blocking 1
  close $log
  if {[catch {close $pipe}]} {
    lappend range_state(failed) $folder
    puts "range: ngspice failed on [file tail $folder]; see $folder/range.log"
  } else {
    puts "range: [file tail $folder] ended"
  }
  incr range_state(running) -1
  set range_state(ended) $core
}

proc log_figures {path} {
  set log [open $path]
  set figures [read_figures [read $log]]
  close $log
  return $figures
}

# RUN
proc range_run {} {
  global root dir env inputs most_runs
  if {[info exists env(RANGE_INPUTS)] && [string trim $env(RANGE_INPUTS)] ne ""} {
    set inputs [string map {, " "} $env(RANGE_INPUTS)]
  }
  foreach vin $inputs {
    if {![string is double -strict $vin] || abs($vin) > 0.7} {
      error "not an input within ±0.7 V: $vin"
    }
  }
  set cores [lrange [allowed_cores] 0 [expr {$most_runs - 1}]]
  puts "range: [llength $inputs] inputs, side by side on cores [join $cores ,]"

  # Each transistor run has a folder of its own, as each deck writes its edges.txt where it runs.
  set folders {}
  set index 0
  foreach vin $inputs {
    set folder [file join $dir [format run_%02d $index]]
    range_deck $folder $vin $root/benches/conv_full.sp
    lappend folders $folder
    incr index
  }
  set failed [run_side_by_side $folders $cores]
  if {[llength $failed] > 0} {
    error "ngspice failed on [llength $failed] of the range runs: [join $failed {, }]"
  }

  range_table $inputs $folders [block_parameters]
}

# TABLE
# For each input, the channel's counts and results from its run's log, the model's from a
# run at the same input, and their differences in quanta 2 K Vr1 / N of the extracted K.
# Prints them as figures and writes range.csv in the bench folder. A difference beyond one
# quantum, of the codes or of the residue-corrected results, is a miss.
proc range_table {inputs folders parameters} {
  global root dir
  set k [dict get $parameters k]
  set quantum_mv [expr {1000.0 * 2.0 * $k * 0.8 / 256}]
  puts "quantum_mv = $quantum_mv"

  set table [open $dir/range.csv w]
  puts $table "vin_v,upper,lower,result_mv,residue_mv,model_upper,model_lower,model_result_mv,model_residue_mv,lsb,residue_lsb,cpu_s_per_cycle"
  set worst 0.0
  set worst_residue 0.0
  set misses {}
  set index -1
  foreach vin $inputs folder $folders {
    incr index
    set name [file tail $folder]
    set channel [log_figures $folder/range.log]
    set upper [figure $channel $name upper]
    set lower [figure $channel $name lower]
    set result_mv [figure $channel $name result_mv]
    set residue_mv [figure $channel $name residue_result_mv]

    set model [model_figures [list vvp -n $root/build/model/range.vvp {*}[plusargs $parameters] \
      +drift_uv=[drift_uv [dict get $parameters offset_mv]] +vin=$vin]]
    set model_upper [figure $model model upper]
    set model_lower [figure $model model lower]
    set model_result [figure $model model result]
    if {$model_result != 4096 * $model_upper + 512 * $model_lower} {
      error "model result $model_result at $vin V is not 4096·upper + 512·lower"
    }
    # As conversion.ctl and residue.ctl form them for the channel: the nominal K and the
    # residue referred to the input through Ci/Cin = 3
    set model_result_mv [expr {1000.0 * $model_result / 4096.0 * 0.8 / 256}]
    set model_residue_mv [expr {1000.0 * (($model_upper + 0.125 * $model_lower) * 0.8
      + 3.0 * [figure $model model vout]) / 256}]

    set lsb [expr {(($upper - $model_upper) + $k * ($lower - $model_lower)) / (2.0 * $k)}]
    set residue_lsb [expr {($residue_mv - $model_residue_mv) / $quantum_mv}]
    set cpu [cpuPerCycle $folder/range.log]
    if {abs($lsb) > $worst} {set worst [expr {abs($lsb)}]}
    if {abs($residue_lsb) > $worst_residue} {set worst_residue [expr {abs($residue_lsb)}]}
    if {abs($lsb) > 1.0 || abs($residue_lsb) > 1.0} {lappend misses $vin}

    foreach key {vin upper lower result_mv residue_mv model_upper model_lower model_result_mv
        model_residue_mv lsb residue_lsb} {
      puts "${key}_$index = [set $key]"
    }
    puts [format "cpu_s_per_cycle_%d = %.3f" $index $cpu]
    puts $table [join [list $vin $upper $lower $result_mv $residue_mv $model_upper $model_lower \
      $model_result_mv $model_residue_mv $lsb $residue_lsb [format %.3f $cpu]] ,]
  }
  close $table
  puts "range: table in $dir/range.csv"
  puts "worst_lsb = $worst"
  puts "worst_residue_lsb = $worst_residue"
  puts "misses = [llength $misses]"
  if {[llength $misses] > 0} {
    puts "range: beyond one quantum at [join $misses {, }] V"
  }
}

proc range_main {} {
  global root dir env
  foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
      error "$name is not set: this script runs as a signoff command bench"
    }
  }
  set root [pwd]
  set dir [file normalize $env(SIGNOFF_DIR)]
  set env(SIGNOFF_HEADER) [file normalize $env(SIGNOFF_HEADER)]
  set env(SIGNOFF_NETLIST) [file normalize $env(SIGNOFF_NETLIST)]
  set env(ROOT) $root
  range_run
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {range_main} message]} {
    puts stderr $message
    exit 1
  }
}
