# tclsh tcl/model_ramp.tcl FOLDER ?NAME=VALUE ...?
# Runs the ramp schedule (build/benches/ramp.inc) through the model alone,
# with its typical parameters or those given in SI units, and prints the
# output against the ideal integrator, 0.5 times the sum of the sampled
# inputs, read in the middle of each phase 1 after a phase 2.
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]
source [file join $here cosim.tcl]

proc ramp {folder parameters} {
  set root [file dirname $::here]
  set half 0.6
  file mkdir $folder
  set vvp [cosim::compile $folder $parameters]
  cosim::run [cosim::deck [file join $folder model.sp] [file join $root build benches ramp.inc] $vvp 1.2]

  set raw [rawfile::read [file join $folder model.raw]]
  set times [rawfile::vector $raw time]
  set model [rawfile::vector $raw v(v_model)]
  set reset [rawfile::vector $raw v(rst_in_src)]
  set input [rawfile::difference $raw v(inp_src) v(inn_src)]

  # sampled input, phase 2 and the read after it, cycle by cycle
  set ideal 0.0
  set sampled ""
  set pairs {}
  set window ""
  foreach {direction time} [settle::edges $times [rawfile::vector $raw v(phi1_src)] $half] {
    if {$direction eq "rise"} {
      set rise $time
      continue
    }
    if {$window ne ""} {
      lappend pairs [list $window [settle::at $times $model [expr {($rise + $time) / 2.0}]]]
    }
    set window ""
    if {[settle::at $times $reset $time] < $half} {
      set ideal [expr {$ideal + 0.5 * [settle::at $times $input [expr {$time - 1e-9}]]}]
      set window $ideal
    }
  }
  if {[llength $pairs] < 1000} {error "only [llength $pairs] integrate cycles in the record"}

  # best straight line through the model's output against the ideal
  set count [llength $pairs]
  set fit [settle::line_fit [concat {*}$pairs]]
  if {$fit eq ""} {error "the ideal output never moves"}
  lassign $fit slope intercept

  set worst 0.0
  set worst_line 0.0
  set low 0.0
  set high 0.0
  set cycle 0
  foreach pair $pairs {
    lassign $pair x y
    incr cycle
    if {abs($y - $x) > abs($worst)} {
      set worst [expr {$y - $x}]
      set worst_cycle $cycle
      set worst_level $x
    }
    set line [expr {$y - $slope * $x - $intercept}]
    if {abs($line) > abs($worst_line)} {
      set worst_line $line
      set line_cycle $cycle
    }
    set low [expr {min($low, $x)}]
    set high [expr {max($high, $x)}]
  }
  set span [expr {$high - $low}]
  puts [format "ramp_cycles = %d" $count]
  puts [format "ramp_span_v = %.4f" $span]
  puts [format "ramp_gain_error_pct = %.4f" [expr {($slope - 1.0) * 100}]]
  puts [format "ramp_offset_mv = %.4f" [expr {$intercept * 1e3}]]
  puts [format "ramp_worst_deviation_mv = %.4f" [expr {$worst * 1e3}]]
  puts [format "ramp_worst_deviation_cycle = %d" $worst_cycle]
  puts [format "ramp_worst_deviation_level_v = %.4f" $worst_level]
  puts [format "ramp_inl_mv = %.4f" [expr {$worst_line * 1e3}]]
  puts [format "ramp_inl_pct_of_span = %.4f" [expr {abs($worst_line) / $span * 100}]]
  puts [format "ramp_inl_cycle = %d" $line_cycle]
}

set folder [lindex $argv 0]
if {$folder eq ""} {
  puts stderr "usage: model_ramp.tcl FOLDER ?NAME=VALUE ...?"
  exit 2
}
set parameters [dict create]
foreach pair [lrange $argv 1 end] {
  if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
    puts stderr "model_ramp.tcl: '$pair' is not NAME=VALUE"
    exit 2
  }
  dict set parameters $name $value
}
try {
  ramp $folder $parameters
} on error {message} {
  puts stderr "model_ramp.tcl: $message"
  exit 1
}
