package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root scripts model_table.tcl]
set names {gain_minus_1v2 gain_minus_0v6 gain_zero gain_plus_0v6 gain_plus_1v2 gain_error_ppm
  input_offset_uv hold_shift_ppm parasitic_capacitance_ff tail_amplitude tail_time_constant_ns
  slew_rate_up_vus slew_rate_down_vus common_mode_error_mv large_step_gain_error_ppm
  large_step_offset_uv static_offset_uv error_mv error_cycle error_level_v}

# a run folder whose model logs print index + corner offset for every figure
proc model_run {name {skip {}} {extra {}}} {
  set folder [scratch $name]
  file delete -force $folder
  set offset 0
  foreach corner {tt slow_cold slow_hot fast_hot} {
    incr offset 100
    if {$corner eq $skip} continue
    file mkdir [file join $folder spec model $corner]
    set channel [open [file join $folder spec model $corner command.log] w]
    set index 0
    foreach figure $::names {
      puts $channel "$figure = [expr {$offset + [incr index]}]"
    }
    puts -nonewline $channel $extra
    close $channel
  }
  return $folder
}

proc table {args} {
  set channel [open |[list tclsh $::script {*}$args]]
  fconfigure $channel -encoding utf-8
  set text [read $channel]
  close $channel
  return $text
}

# the cells of the row whose label starts with prefix
proc row {text prefix} {
  set cells {}
  set inside 0
  foreach line [split $text \n] {
    if {[string match "   \\* - $prefix*" $line]} {set inside 1; continue}
    if {[string match {   \* -*} $line]} {set inside 0}
    if {$inside && [regexp {^     - (.*)$} $line -> cell]} {lappend cells $cell}
  }
  return $cells
}

test model_table-1.1 {each corner's figures in its own column, slew rates paired in order} -body {
  set text [table [model_run known] "test run"]
  list [row $text "tail time constant"] [row $text "slew rate"]
} -result {{111 211 311 411} {{112 / 113} {212 / 213} {312 / 313} {412 / 413}}}

test model_table-1.2 {the worst difference and where it arises} -body {
  set text [table [model_run known] "test run"]
  list [row $text "worst difference"] [row $text "its cycle"]
} -result {{118 218 318 418} {{119 / 120} {219 / 220} {319 / 320} {419 / 420}}}

test model_table-2.1 {a missing corner fails} -body {
  catch {exec tclsh $script [model_run no_hot slow_hot] "test run"}
} -result 1

test model_table-2.2 {a garbled figure fails} -body {
  catch {exec tclsh $script [model_run garbled {} "error_mv = fast\n"] "test run"}
} -result 1
