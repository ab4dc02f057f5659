package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set table_script [file join $root scripts datasheet_table.tcl]
set plots_script [file join $root scripts plots.tcl]

# the generated table, read as the UTF-8 it is written in
proc table {args} {
  set channel [open |[list tclsh $::table_script {*}$args]]
  fconfigure $channel -encoding utf-8
  set text [read $channel]
  close $channel
  return $text
}

# a run folder with the given values.csv lines and extracted cells
proc run_folder {name lines {cells {}}} {
  set folder [scratch $name]
  file delete -force $folder
  file mkdir [file join $folder spec]
  foreach cell $cells {file mkdir [file join $folder cells $cell]}
  set channel [open [file join $folder spec values.csv] w]
  puts $channel "row,where,value,unit,netlist"
  foreach line $lines {puts $channel $line}
  close $channel
  return $folder
}

# the cells of one row of the generated table, in order
proc table_row {text name} {
  set cells {}
  set inside 0
  foreach line [split $text \n] {
    if {[regexp {^   \* - (\S+):} $line -> row]} {set inside [expr {$row eq $name}]; continue}
    if {[string match {   \* -*} $line]} {set inside 0}
    if {$inside && [regexp {^     -\s?(.*)$} $line -> cell]} {lappend cells $cell}
  }
  return $cells
}

set settle_lines {
  settle,tt,9.795,ns,schematic
  settle,slow_cold,15.268,ns,schematic
  settle,slow_hot,18.511,ns,schematic
  settle,fast_hot,9.923,ns,schematic
}

test datasheet-1.1 {corners, extremes and typical of a max row} -body {
  set text [table [run_folder run $settle_lines {ota cmfb}] "test run"]
  table_row $text settle
} -result {{≤ 40} 9.795 15.27 18.51 9.923 9.795 9.795 18.51 ns {settle (extracted cmfb, ota)}}

test datasheet-1.2 {the same values in the other order} -body {
  set text [table [run_folder run [lreverse $settle_lines]] "test run"]
  table_row $text settle
} -result {{≤ 40} 9.795 15.27 18.51 9.923 9.795 9.795 18.51 ns {settle (schematic)}}

test datasheet-1.3 {a min row's corner shows its lowest sample} -body {
  set lines {gain,tt,76.34,dB,schematic gain,tt,70.5,dB,schematic gain,slow_hot,74.83,dB,schematic}
  set text [table [run_folder run $lines] "test run"]
  lrange [table_row $text gain] 0 7
} -result {{≥ 66} {70.5 (worst of 2)} {} 74.83 {} 70.5 70.5 76.34}

test datasheet-1.4 {the mismatch row names its worst sample and the mean} -body {
  set lines {
    {settle_mismatch,slow_cold sample 1,15.0,ns,schematic}
    {settle_mismatch,slow_cold sample 2,16.0,ns,schematic}
    {settle_mismatch,slow_cold sample 3,14.0,ns,schematic}
  }
  set text [table [run_folder run $lines] "test run"]
  lrange [table_row $text settle_mismatch] 2 7
} -result {{16 (worst of 3, sample 2)} {} {} 14 {15 (mean)} 16}

test datasheet-2.1 {missing values fail} -body {
  catch {exec tclsh $table_script [scratch absent] "test run"}
} -result 1

test datasheet-2.2 {a garbled value fails} -body {
  catch {exec tclsh $table_script [run_folder run {settle,tt,fast,ns,schematic}] "test run"}
} -result 1

test datasheet-3.1 {a plot from a missing record fails and leaves no picture} -body {
  set png [scratch missing.png]
  list [catch {exec tclsh $plots_script step $png tt=[scratch absent.raw]}] [file exists $png]
} -result {1 0}

test datasheet-3.2 {a record of the wrong bench fails} -body {
  set times [time_axis 10e-9 1e-9]
  write_raw [scratch other.raw] {time v(outp)} [list $times $times]
  catch {exec tclsh $plots_script loop [scratch other.png] tt=[scratch other.raw]}
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
