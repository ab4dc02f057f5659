package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set times [time_axis 20e-9 1e-9]
set wave [exponential $times 2e-9 0.3 2e-9]

proc damaged {name text} {
  set path [scratch $name]
  set channel [open $path wb]
  puts -nonewline $channel $text
  close $channel
  return $path
}

proc contents {path} {
  set channel [open $path rb]
  set text [read $channel]
  close $channel
  return $text
}

test rawfile-1.1 {binary record reads back exactly} -body {
  write_raw [scratch round.raw] {time v(out)} [list $times $wave]
  set raw [rawfile::read [scratch round.raw]]
  list [dict get $raw names] [expr {[rawfile::vector $raw V(OUT)] == $wave}]
} -result {{time v(out)} 1}

test rawfile-1.2 {ascii record reads back} -body {
  write_raw [scratch round.txt] {time v(out)} [list $times $wave] ascii
  set raw [rawfile::read [scratch round.txt]]
  set worst 0.0
  foreach a [rawfile::vector $raw v(out)] b $wave {set worst [expr {max($worst, abs($a - $b))}]}
  expr {$worst < 1e-12}
} -result 1

test rawfile-2.1 {truncated binary record fails} -body {
  write_raw [scratch whole.raw] {time v(out)} [list $times $wave]
  set text [contents [scratch whole.raw]]
  rawfile::read [damaged short.raw [string range $text 0 end-12]]
} -returnCodes error -match glob -result {*truncated*}

test rawfile-2.2 {truncated ascii record fails} -body {
  write_raw [scratch whole.txt] {time v(out)} [list $times $wave] ascii
  set text [contents [scratch whole.txt]]
  rawfile::read [damaged short.txt [string range $text 0 [string last " 20\t" $text]]]
} -returnCodes error -match glob -result {*truncated at point 20}

test rawfile-2.3 {garbled point count fails} -body {
  write_raw [scratch whole.raw] {time v(out)} [list $times $wave]
  set text [contents [scratch whole.raw]]
  rawfile::read [damaged count.raw [string map {"No. Points: 21" "No. Points: x"} $text]]
} -returnCodes error -match glob -result {*bad point count 'x'}

test rawfile-2.4 {garbled ascii value fails} -body {
  write_raw [scratch whole.txt] {time v(out)} [list $times $wave] ascii
  set text [contents [scratch whole.txt]]
  set at [string first "\t" $text [string first " 5\t" $text]]
  set at [string first "\t" $text [expr {$at + 1}]]
  rawfile::read [damaged value.txt [string replace $text [expr {$at + 1}] [expr {$at + 3}] "0x?"]]
} -returnCodes error -match glob -result {*is not a number}

test rawfile-2.5 {header cut before the data fails} -body {
  write_raw [scratch whole.raw] {time v(out)} [list $times $wave]
  set text [contents [scratch whole.raw]]
  rawfile::read [damaged header.raw [string range $text 0 [string first "Variables:" $text]+12]]
} -returnCodes error -match glob -result {*ends early}

test rawfile-2.6 {missing file fails} -body {
  rawfile::read [scratch absent.raw]
} -returnCodes error -match glob -result {*does not exist}

test rawfile-2.7 {missing vector fails} -body {
  write_raw [scratch round.raw] {time v(out)} [list $times $wave]
  rawfile::vector [rawfile::read [scratch round.raw]] v(outp)
} -returnCodes error -match glob -result {raw file has no vector v(outp)*}

# an RC step simulated by ngspice, tau 1 ns, read through its own raw file
test rawfile-3.1 {ngspice RC step settles in tau ln 1000} -body {
  set folder [file join [tcltest::temporaryDirectory] scratch]
  file copy -force [file join $root tests cases rc_step.sp] $folder
  set saved [pwd]
  cd $folder
  exec ngspice -b rc_step.sp >& rc_step.log
  cd $saved
  set raw [rawfile::read [file join $folder rc_step.raw]]
  set result [settle::step [rawfile::vector $raw time] [rawfile::vector $raw v(out)] 10e-9 60e-9 1.0]
  expr {abs([dict get $result settle] - 1e-9 * log(1000)) < 0.02e-9}
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
