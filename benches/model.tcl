#!/usr/bin/env tclsh
# Usage: tclsh benches/model.tcl conv_short|inl, as a command bench of signoff/cicstep.toml

# A command bench has no post step, so the short-conversion bench takes its edge margin and
# CPU a cycle from the procedures of the channel decks' own post step.
source [file join [file dirname [file normalize [info script]]] channel_post.tcl]

# BLOCK DECKS
# Each deck of benches/ runs as it is, behind the corner's header and cell netlist. The
# netlist comes first, so the kit library's own copies of its standard cells are ignored.
# The project's own files are written in, with $ROOT in the sequencer's model line made
# absolute, because ngspice expands it only in control commands.
proc deck_lines {path} {
  global root env
  set source [open $path]
  set lines [split [read $source] \n]
  close $source
  set out {}
  foreach line $lines {
    if {[regexp {^\.include\s+(\S+)$} $line -> included]} {
      set included [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $included]
      if {[file pathtype $included] ne "absolute"} {
        lappend out "* $line"
        lappend out {*}[deck_lines $root/$included]
        continue
      }
      set line ".include $included"
    }
    lappend out [string map [list {$ROOT} $root] $line]
  }
  return $out
}

proc deck_figures {name} {
  global root dir env
  set lines [deck_lines $root/benches/$name.sp]
  set deck [open $dir/$name.sp w]
  puts $deck [lindex $lines 0]
  puts $deck ".include $env(SIGNOFF_HEADER)"
  puts $deck ".include $env(SIGNOFF_NETLIST)"
  foreach line [lrange $lines 1 end] {
    puts $deck $line
  }
  close $deck

  set init [open $dir/.spiceinit w]
  puts $init "set num_threads=1"
  close $init

  set here [pwd]
  cd $dir
  set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
  cd $here
  if {$failed} {
    error "ngspice failed on $name; see $dir/$name.log"
  }

  set log [open $dir/$name.log]
  set figures [read_figures [read $log]]
  close $log
  puts "$name: ran $dir/$name.sp"
  return $figures
}

# FIGURES
# Lines of the form "name = value". A value that is not a finite decimal number, or a name
# printed twice with two values, is kept as garbled, because Tcl reads nan and inf as
# doubles and a comparison with nan is simply false.
proc read_figures {text} {
  set figures [dict create]
  foreach line [split $text \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> key value]} continue
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        || ([dict exists $figures $key] && [dict get $figures $key] != $value)} {
      set value garbled
    }
    dict set figures $key $value
  }
  return $figures
}

proc figure {figures name key} {
  if {![dict exists $figures $key]} {
    error "$name printed no $key"
  }
  set value [dict get $figures $key]
  if {$value eq "garbled"} {
    error "$name printed a garbled $key"
  }
  return $value
}

# MODEL PARAMETERS
# From the block runs of this corner: K and the input-to-DAC1 charge ratio from the drawn
# array, gain in the p2 network, slew rate, time constant and reference from one transfer,
# the leak a cycle and its growth with the residue, the systematic offsets of the OTA and
# the comparator, and the output clip from a DC sweep of the OTA.
proc block_parameters {} {
  set ratio [deck_figures ratio]
  set ota [deck_figures ota_ac]
  set transfer [deck_figures transfer]
  set leak [deck_figures leak]
  set offset [deck_figures offset]
  set comparator [deck_figures comparator_offset]
  set clip [deck_figures ota_dc]

  set parameters [dict create \
    k         [figure $ratio ratio k] \
    cin_cr1   [expr {1.0 + [figure $ratio ratio error_mv] / 600.0}] \
    gain_db   [figure $ota ota_ac gain_db] \
    slew_v_us [figure $transfer transfer slew_v_us] \
    tau_ns    [figure $transfer transfer tau_ns] \
    vr1       [figure $transfer transfer vr1_v] \
    leak      [expr {1e-6 * [figure $leak leak leak_small_ppm]}] \
    leak_square [expr {1e-6 * [figure $leak leak leak_square_ppm]}] \
    offset_mv [figure $offset offset offset_mv] \
    offset_cmp_mv [figure $comparator comparator_offset comparator_offset_mv] \
    swing     [figure $clip ota_dc clip_v]]
  dict for {key value} $parameters {
    puts "parameter_$key = $value"
  }
  return $parameters
}

# The offset bench reports the drift of a cycle referred to the input, times 273/256.
proc drift_uv {offset_mv} {
  return [expr {1000.0 * $offset_mv * 256.0 / 273.0}]
}

proc plusargs {parameters} {
  set args {}
  foreach key {k cin_cr1 gain_db slew_v_us tau_ns vr1 leak leak_square offset_cmp_mv swing} {
    lappend args "+$key=[dict get $parameters $key]"
  }
  return $args
}

proc model_figures {command} {
  if {[catch {exec {*}$command 2>@1} output]} {
    error "model run failed: $output"
  }
  return [read_figures $output]
}

# SHORT CONVERSIONS
# The transistor channel and the model run the same sequence: 0, +0.6 and -0.6 V, then the
# 128-cycle test mode. One lower-step quantum of the combined result is 2 K Vr1 / N,
# because Qupper is odd and Qlower even.
proc conv_short {} {
  global root dir env
  set parameters [block_parameters]
  set k [dict get $parameters k]
  set channel [deck_figures conv_short]
  set model [model_figures [list vvp -n $root/build/model/agree.vvp {*}[plusargs $parameters] \
    +drift_uv=[drift_uv [dict get $parameters offset_mv]]]]

  # CHANNEL RESULTS
  foreach key {clock_cycles upper_0 lower_0 upper_1 lower_1 upper_2 lower_2
      zero_mv positive_mv negative_mv residue_zero_mv residue_positive_mv
      residue_negative_mv residue_error_mv error_mv} {
    puts "$key = [figure $channel conv_short $key]"
  }

  # AGREEMENT
  set worst 0.0
  foreach reading {1 2} side {positive negative} {
    set upper_channel [figure $channel conv_short upper_$reading]
    set lower_channel [figure $channel conv_short lower_$reading]
    set upper_model [figure $model model upper_$reading]
    set lower_model [figure $model model lower_$reading]
    set steps [expr {abs(($upper_channel - $upper_model) + $k * ($lower_channel - $lower_model)) / (2.0 * $k)}]
    puts "channel_${side}_mv = [expr {1000.0 * ($upper_channel + $k * $lower_channel) * 0.8 / 64}]"
    puts "model_${side}_mv = [expr {1000.0 * ($upper_model + $k * $lower_model) * 0.8 / 64}]"
    if {$steps > $worst} {set worst $steps}
  }
  set count_channel [figure $channel conv_short count]
  set count_model [figure $model model count]
  puts "count_channel = $count_channel"
  puts "count_model = $count_model"
  puts "count_capacitors = [expr {128.0 * $k}]"
  puts "count_error = [expr {abs($count_channel - 128.0 * $k)}]"
  puts "tm_counts = [expr {abs($count_channel - $count_model)}]"
  puts "conv_lsb = $worst"

  # EDGES AND CPU
  set margin [edgeMargin $dir/edges.txt [expr {$env(SIGNOFF_VDD) / 2.0}]]
  puts [format "edge_margin_ns = %.3f" [expr {$margin * 1e9}]]
  puts [format "cpu_s_per_cycle = %.2f" [cpuPerCycle $dir/conv_short.log]]
}

# INL
# The model measures K in its own test mode and loads the K word, with the DAC2 ratio at
# 0.8, 1.0 and 1.2 times the extracted one and the systematic offset moved by the 10 mV
# allowed for mismatch either way. The figure is the worst INL against the best straight
# line.
proc inl {} {
  global root
  set parameters [block_parameters]
  set k [dict get $parameters k]
  set worst 0.0
  foreach scale {0.8 1.0 1.2} {
    foreach sign {1 -1} {
      set offset [expr {[dict get $parameters offset_mv] + $sign * 10.0}]
      dict set parameters k [expr {$scale * $k}]
      set run [model_figures [list $root/build/model/inl {*}[plusargs $parameters] \
        +drift_uv=[drift_uv $offset]]]
      set fit [figure $run inl inl_fit_mv]
      set name "k[expr {round(100 * $scale)}]_offset[expr {$sign > 0 ? "high" : "low"}]"
      puts "k_word_$name = [figure $run inl k_word]"
      puts "transitions_$name = [figure $run inl transitions]"
      puts "inl_end_mv_$name = [figure $run inl inl_end_mv]"
      puts "inl_fit_mv_$name = $fit"
      if {$fit > $worst} {set worst $fit}
    }
  }
  puts "inl_mv = $worst"
}

# MAIN
# The test of this script sources it, and then nothing below runs.
proc main {bench} {
  global root dir env
  foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
      error "$name is not set: this script runs as a signoff command bench"
    }
  }
  set root [pwd]
  set dir $env(SIGNOFF_DIR)
  set env(ROOT) $root

  switch -- $bench {
    conv_short {conv_short}
    inl {inl}
    default {error "usage: tclsh benches/model.tcl conv_short|inl"}
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {main [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
  }
}
