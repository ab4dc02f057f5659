package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# two stretched integrate phases: +1.2 V sampled then -1.2 V, the output
# stepping by +0.6 V and -0.6 V (times scale) with time constant tau, 1 ns
# after each PHI2 edge as through the clock path. PD falls at 10 ns and
# READY rises at ready_time, both on the VDDD level, for the integrate mode.
proc bench_record {path tau {sign 1} {scale 1.0} {stretched 1} {ready_time 30e-9}} {
  set times [time_axis 410e-9 0.1e-9]
  set phase2_end [expr {$stretched ? 200e-9 : 97.5e-9}]
  foreach name {phi1 phi2 inp inn outp outn vg_cm pd ready} {set $name {}}
  foreach time $times {
    lappend phi1 [expr {($time < 47.5e-9 || ($time > 202.5e-9 && $time < 250e-9)) ? 1.2 : 0.0}]
    lappend phi2 [expr {(($time > 50e-9 && $time < $phase2_end) || ($time > 252.5e-9 && $time < 402.5e-9)) ? 1.2 : 0.0}]
    set level [expr {$time < 100e-9 ? 0.6 : -0.6}]
    lappend inp [expr {1.5 + $level}]
    lappend inn [expr {1.5 - $level}]
    set out 0.0
    if {$time > 51e-9} {set out [expr {0.3 * (1 - exp(-($time - 51e-9) / $tau))}]}
    if {$time > 253.5e-9} {set out [expr {$out - 0.3 * (1 - exp(-($time - 253.5e-9) / $tau))}]}
    lappend outp [expr {1.5 + $sign * $scale * $out}]
    lappend outn [expr {1.5 - $sign * $scale * $out}]
    lappend vg_cm 1.5
    lappend pd [expr {$time < 10e-9 ? 1.2 : 0.0}]
    lappend ready [expr {$time > $ready_time ? 1.2 : 0.0}]
  }
  write_raw $path {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_cm v(pd) v(ready)} \
    [list $times $phi1 $phi2 $inp $inn $outp $outn $vg_cm $pd $ready]
}

proc figures {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
  }
  return $result
}

set ::env(SIGNOFF_VDDD) 1.2
set script [file join $root tcl steps.tcl]

test steps-1.1 {both steps found and settled in 1 ns plus tau ln 1000} -body {
  bench_record [scratch bench.raw] 2e-9
  set result [figures [exec tclsh $script settle [scratch bench.raw]]]
  list [dict exists $result step1_down_ns] [dict exists $result step2_up_ns] \
    [expr {abs([dict get $result settle_ns] - 1 - 2 * log(1000)) < 0.1}] \
    [expr {abs([dict get $result tau_up_ns] - 2.0) < 0.02}]
} -result {0 0 1 1}

test steps-1.2 {the sampled input sets each step's sign} -body {
  bench_record [scratch bench.raw] 2e-9
  set result [figures [exec tclsh $script settle [scratch bench.raw]]]
  list [dict exists $result step1_up_ns] [dict exists $result step2_down_ns]
} -result {1 1}

test steps-1.3 {a slower amplifier reads twice as slow} -body {
  bench_record [scratch bench.raw] 4e-9
  set result [figures [exec tclsh $script settle [scratch bench.raw]]]
  expr {abs([dict get $result settle_ns] - 1 - 4 * log(1000)) < 0.2}
} -result 1

# a circuit that fails at its job: reason printed, no figure, exit 0
proc no_figures {text} {
  list [regexp -line {^settle_ns = } $text] [regexp -line {^slew_vus = } $text] \
    [regexp -line {^no figure for settle_ns: } $text]
}

test steps-2.1 {inverted output gives no figure and exits 0} -body {
  bench_record [scratch bench.raw] 2e-9 -1
  set text [exec tclsh $script settle [scratch bench.raw]]
  list {*}[no_figures $text] [string match {*step -0.6 V against 0.6 V expected*} $text]
} -result {0 0 1 1}

test steps-2.2 {half-size step gives no figure and exits 0} -body {
  bench_record [scratch bench.raw] 2e-9 1 0.5
  set text [exec tclsh $script settle [scratch bench.raw]]
  list {*}[no_figures $text] [string match {*step 0.3 V against 0.6 V expected*} $text]
} -result {0 0 1 1}

test steps-2.3 {flat record gives no figure and exits 0} -body {
  bench_record [scratch bench.raw] 2e-9 1 0.0
  set text [exec tclsh $script settle [scratch bench.raw]]
  list {*}[no_figures $text] [string match {*step 0 V against 0.6 V expected*} $text]
} -result {0 0 1 1}

test steps-2.4 {a lone stretched step leaves the other polarity unmeasured: no figure} -body {
  bench_record [scratch bench.raw] 2e-9 1 1.0 0
  set text [exec tclsh $script settle [scratch bench.raw]]
  list {*}[no_figures $text] [string match {*no up step in the record*} $text] \
    [regexp -line {^step1_down_ns = } $text]
} -result {0 0 1 1 1}

test steps-2.5 {no stretched phase gives no figure and exits 0} -body {
  set times [time_axis 200e-9 0.5e-9]
  foreach name {phi1 phi2 level} {set $name {}}
  foreach time $times {
    lappend phi1 [expr {fmod($time, 100e-9) < 47.5e-9 ? 1.2 : 0.0}]
    lappend phi2 [expr {fmod($time, 100e-9) > 50e-9 && fmod($time, 100e-9) < 97.5e-9 ? 1.2 : 0.0}]
    lappend level 1.5
  }
  write_raw [scratch normal.raw] {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_cm} \
    [list $times $phi1 $phi2 $level $level $level $level $level]
  set text [exec tclsh $script settle [scratch normal.raw]]
  list {*}[no_figures $text] [string match {*no stretched integrate phase*} $text]
} -result {0 0 1 1}

# records that can't be read: exit 1
test steps-3.1 {record without the PHI2 vector fails} -body {
  set times [time_axis 10e-9 1e-9]
  write_raw [scratch short.raw] {time v(phi1)} [list $times [lrepeat [llength $times] 0.0]]
  exec tclsh $script settle [scratch short.raw]
} -returnCodes error -match glob -result {*has no vector*}

test steps-3.2 {truncated record fails} -body {
  bench_record [scratch bench.raw] 2e-9
  set channel [open [scratch bench.raw] rb]
  set data [read $channel]
  close $channel
  set channel [open [scratch cut.raw] wb]
  puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
  close $channel
  exec tclsh $script settle [scratch cut.raw]
} -returnCodes error -match glob -result {*truncated*}

test steps-3.3 {garbled header fails} -body {
  set channel [open [scratch garbled.raw] wb]
  puts $channel "Title: test record\nNo. Variables: two\nNo. Points: 3\nVariables:\nBinary:"
  close $channel
  exec tclsh $script settle [scratch garbled.raw]
} -returnCodes error -match glob -result {*bad variable count*}

test steps-3.4 {missing record fails} -body {
  exec tclsh $script settle [scratch none.raw]
} -returnCodes error -match glob -result {*does not exist*}

# integrate mode: wake from PD fall to READY rise
test steps-4.1 {wake runs from PD fall to READY rise} -body {
  bench_record [scratch bench.raw] 2e-9 1 1.0 1 30e-9
  set result [figures [exec tclsh $script integrate [scratch bench.raw]]]
  format %.1f [dict get $result wake_ns]
} -result 20.0

test steps-4.2 {READY that never rises gives no wake figure and exits 0} -body {
  bench_record [scratch bench.raw] 2e-9 1 1.0 1 1
  set text [exec tclsh $script integrate [scratch bench.raw]]
  list [regexp -line {^wake_ns = } $text] [regexp -line {^settle_ns = } $text] \
    [string match {*no figure for wake_ns: READY never rises*} $text]
} -result {0 1 1}

test steps-4.3 {slow first step after READY gives no wake figure} -body {
  bench_record [scratch bench.raw] 6e-9 1 1.0 1 30e-9
  set text [exec tclsh $script integrate [scratch bench.raw]]
  list [regexp -line {^wake_ns = } $text] [string match {*over 40 ns*} $text]
} -result {0 1}

test steps-4.4 {READY after the first measured step gives no wake figure} -body {
  bench_record [scratch bench.raw] 2e-9 1 1.0 1 100e-9
  set text [exec tclsh $script integrate [scratch bench.raw]]
  list [regexp -line {^wake_ns = } $text] [string match {*not a measured one*} $text]
} -result {0 1}

# As bench_record, with each output's time constant set apart for each
# step, the sampled inputs vin_up and vin_down, each differential step
# gain (vin + offset), and a common-mode move cm_up in the up step.
proc side_record {path options} {
  set settings [dict merge {outp_up 2e-9 outn_up 2e-9 outp_down 2e-9 outn_down 2e-9
    vin_up 1.2 vin_down -1.2 gain 0.5 offset 0.0 cm_up 0.0} $options]
  dict with settings {}
  set up [expr {$gain * ($vin_up + $offset)}]
  set down [expr {$gain * ($vin_down + $offset)}]
  set times [time_axis 410e-9 0.1e-9]
  foreach name {phi1 phi2 inp inn outp outn vg_cm} {set $name {}}
  foreach time $times {
    lappend phi1 [expr {($time < 47.5e-9 || ($time > 202.5e-9 && $time < 250e-9)) ? 1.2 : 0.0}]
    lappend phi2 [expr {(($time > 50e-9 && $time < 200e-9) || ($time > 252.5e-9 && $time < 402.5e-9)) ? 1.2 : 0.0}]
    set level [expr {$time < 100e-9 ? $vin_up : $vin_down}]
    lappend inp [expr {1.5 + $level / 2}]
    lappend inn [expr {1.5 - $level / 2}]
    set plus 1.5
    set minus 1.5
    if {$time > 51e-9} {
      set plus [expr {$plus + ($cm_up + $up / 2) * (1 - exp(-($time - 51e-9) / $outp_up))}]
      set minus [expr {$minus + ($cm_up - $up / 2) * (1 - exp(-($time - 51e-9) / $outn_up))}]
    }
    if {$time > 253.5e-9} {
      set plus [expr {$plus + $down / 2 * (1 - exp(-($time - 253.5e-9) / $outp_down))}]
      set minus [expr {$minus - $down / 2 * (1 - exp(-($time - 253.5e-9) / $outn_down))}]
    }
    lappend outp $plus
    lappend outn $minus
    lappend vg_cm 1.5
  }
  write_raw $path {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_cm} \
    [list $times $phi1 $phi2 $inp $inn $outp $outn $vg_cm]
  return $path
}

# a 0.3 V side step through 20% to 80% with time constant tau: 0.18 V in
# tau ln 4
proc side_slope {tau} {
  expr {0.18 / ($tau * log(4)) * 1e-6}
}

test steps-5.1 {slowest side slope, equal sides} -body {
  set result [figures [exec tclsh $script settle [side_record [scratch sides.raw] {}]]]
  expr {abs([dict get $result slope_min_vus] - [side_slope 2e-9]) < 0.2}
} -result 1

test steps-5.2 {the slowest side is picked wherever it is} -body {
  set found {}
  foreach place {outp_up outn_up outp_down outn_down} {
    set result [figures [exec tclsh $script settle [side_record [scratch sides.raw] [list $place 4e-9]]]]
    lappend found [expr {abs([dict get $result slope_min_vus] - [side_slope 4e-9]) < 0.2}]
  }
  set found
} -result {1 1 1 1}

test steps-5.3 {a side dragged against its step gives no slope figure} -body {
  set text [exec tclsh $script settle [side_record [scratch sides.raw] {cm_up -0.4}]]
  list [regexp -line {^slope_min_vus = } $text] [regexp -line {^settle_ns = } $text] \
    [string match {*no figure for slope_min_vus: slope_outp_up_vus of -* moves against the step*} $text]
} -result {0 1 1}

test steps-5.4 {a failed step leaves its slopes out: no slope figure} -body {
  bench_record [scratch bench.raw] 2e-9 -1
  set text [exec tclsh $script settle [scratch bench.raw]]
  list [regexp -line {^slope_min_vus = } $text] \
    [string match {*no figure for slope_min_vus: no slope_outp_up_vus; no slope_outn_up_vus; no slope_outp_down_vus; no slope_outn_down_vus; step 1*} $text]
} -result {0 1}

# Unequal inputs (1.2 and -0.8 V), so that pairing a step with the other
# polarity's input reads hundreds of mV and not 3 mV.
test steps-6.1 {offset of known size from uneven up and down inputs} -body {
  set options {vin_up 1.2 vin_down -0.8 offset 3e-3}
  set result [figures [exec tclsh $script settle [side_record [scratch offset.raw] $options]]]
  expr {abs([dict get $result offset_mv] - 3.0) < 0.01}
} -result 1

test steps-6.2 {a negative offset reads as its magnitude} -body {
  set options {vin_up 1.2 vin_down -0.8 offset -2e-3 gain 0.502}
  set result [figures [exec tclsh $script settle [side_record [scratch offset.raw] $options]]]
  expr {abs([dict get $result offset_mv] - 2.0) < 0.01}
} -result 1

test steps-6.3 {steps against the input give no offset} -body {
  bench_record [scratch bench.raw] 2e-9 -1
  set text [exec tclsh $script settle [scratch bench.raw]]
  list [regexp -line {^offset_mv = } $text] \
    [string match {*no figure for offset_mv: steps of -0.6 and 0.6 V do not follow the input*} $text]
} -result {0 1}

test steps-6.4 {a lone up step gives no offset} -body {
  bench_record [scratch bench.raw] 2e-9 1 1.0 0
  set text [exec tclsh $script settle [scratch bench.raw]]
  list [regexp -line {^offset_mv = } $text] \
    [string match {*no figure for offset_mv: no up step in the record*} $text]
} -result {0 1}

test steps-6.5 {a record without OUTN fails and prints no figure} -body {
  set times [time_axis 10e-9 1e-9]
  set level [lrepeat [llength $times] 1.5]
  write_raw [scratch nooutn.raw] {time v(phi1) v(phi2) v(inp) v(inn) v(outp) vg_cm} \
    [list $times $level $level $level $level $level $level]
  list [catch {exec tclsh $script settle [scratch nooutn.raw]} text] \
    [regexp -line {^(offset_mv|slope_min_vus) = } $text] [string match {*has no vector*} $text]
} -result {1 0 1}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
