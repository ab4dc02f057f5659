package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root tcl offset.tcl]

# two stretched integrate phases, +1.2 V sampled then -1.2 V, each output
# step gain (vin + offset) with a 2 ns time constant; stretched 0 leaves
# the second phase short. A third gain adds a later stretched up step with
# that gain, as the settle bench's step to the end of the output range.
proc offset_record {path gain offset {stretched 1} {third ""}} {
  set times [time_axis [expr {$third eq "" ? 410e-9 : 620e-9}] 0.1e-9]
  set phase2_end [expr {$stretched ? 402.5e-9 : 300e-9}]
  set up [expr {$gain * (1.2 + $offset)}]
  set down [expr {$gain * (-1.2 + $offset)}]
  foreach name {phi1 phi2 inp inn outp outn} {set $name {}}
  foreach time $times {
    set late [expr {$third ne "" && $time > 300e-9}]
    lappend phi1 [expr {($time < 47.5e-9 || ($time > 202.5e-9 && $time < 250e-9) || ($late && $time > 405e-9 && $time < 452.5e-9)) ? 1.2 : 0.0}]
    lappend phi2 [expr {(($time > 50e-9 && $time < 200e-9) || ($time > 252.5e-9 && $time < $phase2_end) || ($late && $time > 455e-9 && $time < 605e-9)) ? 1.2 : 0.0}]
    set level [expr {$time < 100e-9 || $late ? 0.6 : -0.6}]
    lappend inp [expr {1.5 + $level}]
    lappend inn [expr {1.5 - $level}]
    set out 0.0
    if {$time > 51e-9} {set out [expr {$up * (1 - exp(-($time - 51e-9) / 2e-9))}]}
    if {$time > 253.5e-9} {set out [expr {$out + $down * (1 - exp(-($time - 253.5e-9) / 2e-9))}]}
    if {$late && $time > 456e-9} {
      set out [expr {$out + $third * (1.2 + $offset) * (1 - exp(-($time - 456e-9) / 2e-9))}]
    }
    lappend outp [expr {1.5 + $out / 2}]
    lappend outn [expr {1.5 - $out / 2}]
  }
  write_raw $path {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn)} \
    [list $times $phi1 $phi2 $inp $inn $outp $outn]
  return $path
}

proc figures {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
  }
  return $result
}

test offset-1.1 {known offset and gain error} -body {
  set result [figures [exec tclsh $script [offset_record [scratch offset.raw] 0.501 300e-6]]]
  list [expr {abs([dict get $result record1_offset_uv] - 300) < 1}] \
    [expr {abs([dict get $result record1_gain_error_pct] - 0.2) < 0.001}]
} -result {1 1}

test offset-1.2 {a negative offset and a gain short of 0.5 keep their signs} -body {
  set result [figures [exec tclsh $script [offset_record [scratch offset.raw] 0.499 -300e-6]]]
  list [expr {abs([dict get $result record1_offset_uv] + 300) < 1}] \
    [expr {abs([dict get $result record1_gain_error_pct] + 0.2) < 0.001}]
} -result {1 1}

test offset-2.1 {worst is the largest magnitude, in either order} -body {
  offset_record [scratch small.raw] 0.5 100e-6
  offset_record [scratch large.raw] 0.5 -300e-6
  set first [figures [exec tclsh $script [scratch small.raw] [scratch large.raw]]]
  set second [figures [exec tclsh $script [scratch large.raw] [scratch small.raw]]]
  list [dict get $first offset_worst_uv] [dict get $second offset_worst_uv] \
    [expr {abs([dict get $first offset_mean_uv] + 100) < 1}] \
    [expr {abs([dict get $first offset_sigma_uv] - 200 * sqrt(2)) < 1}]
} -result {-300.0 -300.0 1 1}

test offset-3.1 {missing record fails} -body {
  catch {exec tclsh $script [scratch absent.raw]}
} -result 1

test offset-3.2 {garbled record fails} -body {
  set channel [open [scratch garbled.raw] w]
  puts $channel "Title: garbled\nNo. Variables: x"
  close $channel
  catch {exec tclsh $script [scratch garbled.raw]}
} -result 1

test offset-2.2 {a sample's figures carry its number} -body {
  file mkdir [scratch slow_cold_sample_7]
  set text [exec tclsh $script [offset_record [scratch slow_cold_sample_7/settle.raw] 0.5 0]]
  list [regexp -line {^sample7_offset_uv = } $text] [regexp -line {^record1_} $text]
} -result {1 0}

test offset-2.3 {a later up step, of another gain, leaves the first pair's figures} -body {
  set result [figures [exec tclsh $script [offset_record [scratch ends.raw] 0.501 300e-6 1 0.52]]]
  list [expr {abs([dict get $result record1_offset_uv] - 300) < 1}] \
    [expr {abs([dict get $result record1_gain_error_pct] - 0.2) < 0.001}]
} -result {1 1}

test offset-3.3 {a record without a stretched down step fails} -body {
  catch {exec tclsh $script [offset_record [scratch short.raw] 0.5 0 0]}
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
