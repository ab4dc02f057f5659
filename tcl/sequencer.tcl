# tclsh tcl/sequencer.tcl  (from the project's root; works in $SIGNOFF_DIR,
# else build/sequencer)
# Runs the self-checking bench of wake_seq around the model and the reset
# test in Icarus and prints failures and unknown_outputs from their own
# summary lines. A bench that can't compile, stops early or prints no single
# summary exits 1.
namespace eval sequencer {}

# value of the one line "NAME = N" in a bench's log
proc sequencer::summary {text name} {
  set matches [regexp -all -line -inline "^$name = (\\d+)\$" $text]
  if {[llength $matches] != 2} {
    error "[expr {[llength $matches] / 2}] summary lines '$name = N' in the log, not one"
  }
  return [lindex $matches 1]
}

# checks of the self-checking bench: each is a line "NAME pass ..." or
# "NAME fail ...", and the summary must count the failed ones
proc sequencer::failures {text} {
  set failed 0
  set checks 0
  foreach line [split $text \n] {
    if {[regexp {^(\w+) (pass|fail)\M} $line -> name verdict]} {
      incr checks
      if {$verdict eq "fail"} {incr failed}
    }
  }
  set figure [summary $text failures]
  if {$checks == 0} {error "no check reported pass or fail"}
  if {$figure != $failed} {error "summary gives $figure failures, the checks $failed"}
  return $figure
}

proc sequencer::simulate {work name top files} {
  foreach file $files {
    if {![file readable $file]} {error "$name: missing $file"}
  }
  set program [file join $work $name.vvp]
  set log [file join $work $name.log]
  file delete $program
  if {[catch {exec iverilog -g2012 -o $program -s $top {*}$files 2> $log.compile}]} {
    error "$name: iverilog failed, see $log.compile"
  }
  if {[catch {exec vvp -n $program >& $log} message]} {
    error "$name: vvp failed ($message), see $log"
  }
  set channel [open $log]
  set text [read $channel]
  close $channel
  return $text
}

proc sequencer::main {} {
  global env
  set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/sequencer"}]
  set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
  set cells [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
  set library [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
  file mkdir $work

  set bench [simulate $work wake_seq_tb wake_seq_tb \
    [list benches/wake_seq_tb.sv rtl/wake_seq.sv model/pop_slew_model.sv {*}$library]]
  set failures [failures $bench]
  set reset [simulate $work wake_seq_reset_tb wake_seq_reset_tb \
    [list benches/wake_seq_reset_tb.sv rtl/wake_seq.sv {*}$library]]
  set unknown [summary $reset unknown_outputs]

  foreach line [concat [split $bench \n] [split $reset \n]] {
    if {$line ne "" && ![regexp {^\w+ = |\$finish called} $line]} {puts $line}
  }
  puts "failures = $failures"
  puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch sequencer::main message]} {
    puts stderr "sequencer: $message"
    exit 1
  }
}
