package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root tcl second_state.tcl]

# A 100 ns clock with PHI2 high from 50 to 97.5 ns of each cycle, the force
# over the whole of the second cycle (released at 298.75 ns), then eleven
# cycles. OUTP and OUTN hold 1.8 and 1.2 V before the force, sit at
# forced_cm (vg at forced_cm + 0.02 V) while forced, and in cycle k after
# the release take their settled values 1.8 and 1.2 V (or both at stuck)
# plus the k-th entry of their error lists.
proc state_record {path {outp_errors {}} {outn_errors {}} {stuck ""} {forced_cm 0.34}} {
  set times [time_axis 1420e-9 0.5e-9]
  foreach name {phi2 force vcm outp outn vg_cm} {set $name {}}
  foreach time $times {
    set place [expr {fmod($time, 100e-9)}]
    lappend phi2 [expr {$place > 50e-9 && $place < 97.5e-9 ? 1.2 : 0.0}]
    lappend force [expr {$time > 198.75e-9 && $time < 298.75e-9 ? 1.0 : 0.0}]
    lappend vcm 1.5
    if {$time < 200e-9} {
      lappend outp 1.8
      lappend outn 1.2
      lappend vg_cm 1.5
    } elseif {$time < 300e-9} {
      lappend outp $forced_cm
      lappend outn $forced_cm
      lappend vg_cm [expr {$forced_cm + 0.02}]
    } else {
      set cycle [expr {int(($time - 300e-9) / 100e-9)}]
      set plus [expr {$stuck eq "" ? 1.8 : $stuck}]
      set minus [expr {$stuck eq "" ? 1.2 : $stuck}]
      if {$cycle < [llength $outp_errors]} {set plus [expr {$plus + [lindex $outp_errors $cycle]}]}
      if {$cycle < [llength $outn_errors]} {set minus [expr {$minus + [lindex $outn_errors $cycle]}]}
      lappend outp $plus
      lappend outn $minus
      lappend vg_cm 1.5
    }
  }
  write_raw $path {time v(phi2) v(force) v(vcm) v(outp) v(outn) vg_cm} \
    [list $times $phi2 $force $vcm $outp $outn $vg_cm]
  return $path
}

proc figures {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
  }
  return $result
}

# Bands of 1.8 mV on OUTP and 1.2 mV on OUTN, 0.1% of each settled value.
# OUTN is inside from cycle 5 (1.1 mV); a band of OUTP's size would give
# 3, half the band 6, twice the band 3. OUTP alone is inside from cycle 4.
test second_state-1.1 {known return cycle, each output against its own band} -body {
  set path [state_record [scratch state.raw] {0.3 0.05 0.0017} {-0.3 0.05 0.0015 0.0013 0.0011 0.0007}]
  set result [figures [exec tclsh $script $path]]
  dict get $result cycles
} -result 5

test second_state-1.2 {the later of the two outputs counts, in either place} -body {
  set path [state_record [scratch state.raw] {0.3 0.05 0.0015 0.002 0.002 0.001} {0.3 0.0013}]
  dict get [figures [exec tclsh $script $path]] cycles
} -result 6

test second_state-1.3 {differential return against 0.6 mV} -body {
  set path [state_record [scratch state.raw] {0.3 0.05 0.0017} {-0.3 0.05 0.0015 0.0013 0.0011 0.0007}]
  dict get [figures [exec tclsh $script $path]] diff_cycles
} -result 7

test second_state-1.4 {lowest common modes while forced and the held output} -body {
  set result [figures [exec tclsh $script [state_record [scratch state.raw] {} {} "" 0.31]]]
  list [dict get $result out_cm_forced_min_v] [dict get $result vg_cm_forced_min_v] \
    [dict get $result out_held_before_v] [dict get $result cycles]
} -result {0.3100 0.3300 0.6000 1}

test second_state-2.1 {an entry that leaves again is not counted} -body {
  set path [state_record [scratch state.raw] {} {-0.3 0 0 0 0.005}]
  dict get [figures [exec tclsh $script $path]] cycles
} -result 6

# outputs that do not come back: reason, no figure, exit 0
test second_state-3.1 {outputs held in the second state give no figure} -body {
  set text [exec tclsh $script [state_record [scratch state.raw] {} {} 0.34]]
  list [regexp -line {^(diff_)?cycles = } $text] \
    [string match {*no figure for cycles: output common mode held -1.160 V from VCM*} $text] \
    [string match {*no figure for diff_cycles: output common mode held*} $text]
} -result {0 1 1}

test second_state-3.2 {outputs still moving at the end give no figure} -body {
  set errors {}
  for {set cycle 0} {$cycle < 12} {incr cycle} {lappend errors [expr {0.3 * 0.75 ** $cycle}]}
  set text [exec tclsh $script [state_record [scratch state.raw] $errors $errors]]
  list [regexp -line {^cycles = } $text] [regexp -line {^diff_cycles = } $text] \
    [string match {*no figure for cycles: OUTP still moved*} $text]
} -result {0 1 1}

test second_state-3.3 {a return in the last cycles gives no figure} -body {
  set text [exec tclsh $script [state_record [scratch state.raw] {} {0 0 0 0 0 0 0 0 0.005}]]
  list [regexp -line {^cycles = } $text] \
    [string match {*no figure for cycles: OUTN inside the band only from cycle 10 of 11*} $text]
} -result {0 1}

# records that can't be read: exit 1
test second_state-4.1 {truncated record fails} -body {
  set channel [open [state_record [scratch state.raw]] rb]
  set data [read $channel]
  close $channel
  set channel [open [scratch cut.raw] wb]
  puts -nonewline $channel [string range $data 0 [expr {[string length $data] * 2 / 3}]]
  close $channel
  exec tclsh $script [scratch cut.raw]
} -returnCodes error -match glob -result {*truncated*}

test second_state-4.2 {missing record fails} -body {
  exec tclsh $script [scratch none.raw]
} -returnCodes error -match glob -result {*does not exist*}

test second_state-4.3 {record without a force fails} -body {
  set times [time_axis 100e-9 1e-9]
  set level [lrepeat [llength $times] 1.5]
  set zero [lrepeat [llength $times] 0.0]
  write_raw [scratch noforce.raw] {time v(phi2) v(force) v(vcm) v(outp) v(outn) vg_cm} \
    [list $times $level $zero $level $level $level $level]
  exec tclsh $script [scratch noforce.raw]
} -returnCodes error -match glob -result {*0 forced windows*}

test second_state-4.4 {record without vg fails} -body {
  set times [time_axis 100e-9 1e-9]
  set level [lrepeat [llength $times] 1.5]
  write_raw [scratch novg.raw] {time v(phi2) v(force) v(vcm) v(outp) v(outn)} \
    [list $times $level $level $level $level $level]
  exec tclsh $script [scratch novg.raw]
} -returnCodes error -match glob -result {*has no vector*}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
