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

# Verilog of the kit-cell subcircuit, connected by pin name; the supplies
# are dropped and a cell pin tied to one fails, as hilomap leaves none
proc sequencer::netlist_verilog {spice cells} {
  set kit_ports [dict create]
  set channel [open $cells]
  foreach line [split [read $channel] \n] {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> name ports]} {
      dict set kit_ports $name $ports
    }
  }
  close $channel

  set channel [open $spice]
  set lines [split [read $channel] \n]
  close $channel
  set ports ""
  set instances {}
  foreach line $lines {
    if {[regexp {^\.subckt\s+wake_seq\s+(.*)$} $line -> ports]} continue
    if {[regexp {^\.ends} $line]} break
    if {$ports ne "" && [regexp {^x} $line]} {lappend instances $line}
  }
  if {[string trim $ports] ne "phi1 pd en amp_en rst ready VDDD VSS"} {
    error "$spice: wake_seq has ports '$ports'"
  }
  if {[llength $instances] == 0} {error "$spice: no cell in wake_seq"}

  set wires [dict create]
  set body {}
  foreach line $instances {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set type [lindex $words end]
    set nodes [lrange $words 1 end-1]
    if {![dict exists $kit_ports $type]} {error "$spice: cell $type is not in the kit"}
    set pins [dict get $kit_ports $type]
    if {[llength $pins] != [llength $nodes]} {error "$spice: $name has [llength $nodes] nodes, $type [llength $pins] pins"}
    set connections {}
    foreach pin $pins node $nodes {
      if {$pin in {VDD VSS}} continue
      if {$node in {VDDD VSS}} {error "$spice: $name ties $pin to $node"}
      if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node]} {error "$spice: node name $node"}
      if {$node ni {phi1 pd en amp_en rst ready}} {dict set wires $node 1}
      lappend connections ".$pin\($node\)"
    }
    lappend body "  $type $name ([join $connections {, }]);"
  }
  set text "module wake_seq (\n  input phi1,\n  input pd,\n  output en,\n  output amp_en,\n  output rst,\n  output ready\n);\n"
  foreach wire [lsort [dict keys $wires]] {append text "  wire $wire;\n"}
  return "$text[join $body \n]\nendmodule\n"
}

proc sequencer::simulate {work name top files {defines {}}} {
  foreach file $files {
    if {![file readable $file]} {error "$name: missing $file"}
  }
  set program [file join $work $name.vvp]
  set log [file join $work $name.log]
  file delete $program
  if {[catch {exec iverilog -g2012 {*}$defines -o $program -s $top {*}$files 2> $log.compile}]} {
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

  # paths are relative to the project's root; outside signoff the run goes
  # to build/sequencer
  set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/sequencer"}]
  set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
  set stdcell [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell]
  set library [list [file join $stdcell verilog sg13g2_stdcell.v] [file join $stdcell verilog sg13g2_udp.v]]
  file mkdir $work

  set spice build/logic/wake_seq.spice
  if {![file readable $spice]} {error "missing $spice (make logic)"}
  set netlist [file join $work wake_seq_netlist.v]
  set channel [open $netlist w]
  puts -nonewline $channel [netlist_verilog $spice [file join $stdcell spice sg13g2_stdcell.spice]]
  close $channel

  set bench [simulate $work wake_seq_tb wake_seq_tb \
    [list benches/wake_seq_tb.sv rtl/wake_seq.sv model/pop_slew_model.sv {*}$library]]
  set failures [failures $bench]
  set reset [simulate $work wake_seq_reset_tb wake_seq_reset_tb \
    [list benches/wake_seq_reset_tb.sv rtl/wake_seq.sv {*}$library]]
  set unknown [summary $reset unknown_outputs]
  set gates [simulate $work wake_seq_netlist_reset_tb wake_seq_reset_tb \
    [list benches/wake_seq_reset_tb.sv $netlist {*}$library] -DNETLIST]
  set gate_unknown [summary $gates unknown_outputs]

  foreach {title text} [list "" $bench "rtl reset:" $reset "netlist reset:" $gates] {
    if {$title ne ""} {puts $title}
    foreach line [split $text \n] {
      if {$line ne "" && ![regexp {^\w+ = |\$finish called} $line]} {puts $line}
    }
  }
  puts "failures = $failures"
  puts "unknown_outputs = [expr {$unknown + $gate_unknown}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch sequencer::main message]} {
    puts stderr "sequencer: $message"
    exit 1
  }
}
