package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set ::env(SIGNOFF_VDDD) 1.2
set script [file join $root tcl gain.tcl]

# virtual ground at each output level for gains (as ratios) between
# neighbours: -1.2/-0.6, -0.6/0, 0/0.6 and 0.6/1.2 V, with an input offset
proc ground_levels {gains offset} {
  lassign $gains low inner_low inner_high high
  set zero $offset
  set up1 [expr {$zero - 0.6 / $inner_high}]
  set down1 [expr {$zero + 0.6 / $inner_low}]
  dict create -12 [expr {$down1 + 0.6 / $low}] -6 $down1 0 $zero 6 $up1 12 [expr {$up1 - 0.6 / $high}]
}

# one stretched phase 2 of 150 ns a level, in the order given, with the
# output and virtual ground held at that level's values
proc gain_record {path levels grounds} {
  set times [time_axis [expr {200e-9 * [llength $levels]}] 1e-9]
  foreach name {phi2 outp outn vg} {set $name {}}
  foreach time $times {
    set window [expr {min(int($time / 200e-9), [llength $levels] - 1)}]
    set inside [expr {$time - $window * 200e-9}]
    lappend phi2 [expr {$inside > 20e-9 && $inside < 170e-9 ? 1.2 : 0.0}]
    set level [lindex $levels $window]
    lappend outp [expr {1.5 + $level / 20.0}]
    lappend outn [expr {1.5 - $level / 20.0}]
    lappend vg [dict get $grounds [expr {round($level)}]]
  }
  write_raw $path {time v(phi2) v(outp) v(outn) vg_diff} [list $times $phi2 $outp $outn $vg]
}

proc figures {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
  }
  return $result
}

set levels {-12 -6 0 6 12}

test gain-1.1 {known gains and offset read back} -body {
  gain_record [scratch gain.raw] $levels [ground_levels {3162.3 4000 8000 5000} 10e-6]
  set result [figures [exec tclsh $script [scratch gain.raw]]]
  list [dict get $result gain_db] [dict get $result gain_0_6_db] [dict get $result gain_low_db] \
    [dict get $result gain_high_db] [dict get $result offset_uv]
} -result {72.04 78.06 70.00 73.98 10.000}

test gain-1.2 {the lower inner gain sets the figure in either place} -body {
  gain_record [scratch gain.raw] $levels [ground_levels {3162.3 8000 4000 5000} 10e-6]
  dict get [figures [exec tclsh $script [scratch gain.raw]]] gain_db
} -result 72.04

test gain-1.3 {levels met in the reverse order give the same figures} -body {
  gain_record [scratch gain.raw] [lreverse $levels] [ground_levels {3162.3 4000 8000 5000} -20e-6]
  set result [figures [exec tclsh $script [scratch gain.raw]]]
  list [dict get $result gain_db] [dict get $result offset_uv]
} -result {72.04 -20.000}

test gain-2.1 {an output short of its level gives no figure and exits 0} -body {
  gain_record [scratch gain.raw] {-12 -6 0 3 12} [dict create -12 0 -6 0 0 0 3 0 12 0]
  set text [exec tclsh $script [scratch gain.raw]]
  list [regexp -line {^gain_db = } $text] [string match {*no figure for gain_db: output at 0.3000 V*} $text]
} -result {0 1}

test gain-2.2 {a flat output gives no figure and exits 0} -body {
  gain_record [scratch gain.raw] {0 0 0 0 0} [dict create 0 0]
  set text [exec tclsh $script [scratch gain.raw]]
  list [regexp -line {^gain_db = } $text] [string match {*no stretched phase ends near -1.2 V*} $text]
} -result {0 1}

test gain-3.1 {record without the virtual ground fails} -body {
  set times [time_axis 10e-9 1e-9]
  set flat [lrepeat [llength $times] 0.0]
  write_raw [scratch short.raw] {time v(phi2) v(outp) v(outn)} [list $times $flat $flat $flat]
  exec tclsh $script [scratch short.raw]
} -returnCodes error -match glob -result {*has no vector vg_diff*}

test gain-3.2 {truncated record fails} -body {
  gain_record [scratch gain.raw] $levels [ground_levels {3162.3 4000 8000 5000} 10e-6]
  set channel [open [scratch gain.raw] rb]
  set data [read $channel]
  close $channel
  set channel [open [scratch cut.raw] wb]
  puts -nonewline $channel [string range $data 0 end-800]
  close $channel
  exec tclsh $script [scratch cut.raw]
} -returnCodes error -match glob -result {*truncated*}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
