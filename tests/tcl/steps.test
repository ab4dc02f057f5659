package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# two stretched integrate phases: +1.2 V sampled then -1.2 V, the output
# stepping by +0.6 V and -0.6 V with time constant tau, 1 ns after each
# PHI2 edge as through the clock path
proc bench_record {path tau {sign 1}} {
  set times [time_axis 410e-9 0.1e-9]
  foreach name {phi1 phi2 inp inn outp outn vg_cm} {set $name {}}
  foreach time $times {
    lappend phi1 [expr {($time < 47.5e-9 || ($time > 202.5e-9 && $time < 250e-9)) ? 1.2 : 0.0}]
    lappend phi2 [expr {(($time > 50e-9 && $time < 200e-9) || ($time > 252.5e-9 && $time < 402.5e-9)) ? 1.2 : 0.0}]
    set level [expr {$time < 100e-9 ? 0.6 : -0.6}]
    lappend inp [expr {1.5 + $level}]
    lappend inn [expr {1.5 - $level}]
    set out 0.0
    if {$time > 51e-9} {set out [expr {0.3 * (1 - exp(-($time - 51e-9) / $tau))}]}
    if {$time > 253.5e-9} {set out [expr {$out - 0.3 * (1 - exp(-($time - 253.5e-9) / $tau))}]}
    lappend outp [expr {1.5 + $sign * $out}]
    lappend outn [expr {1.5 - $sign * $out}]
    lappend vg_cm 1.5
  }
  write_raw $path {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_cm} \
    [list $times $phi1 $phi2 $inp $inn $outp $outn $vg_cm]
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

test steps-2.1 {inverted output gives no figure} -body {
  bench_record [scratch bench.raw] 2e-9 -1
  exec tclsh $script settle [scratch bench.raw]
} -returnCodes error -match glob -result {*step -0.6 V against 0.6 V expected*}

test steps-2.2 {record without the PHI2 vector fails} -body {
  set times [time_axis 10e-9 1e-9]
  write_raw [scratch short.raw] {time v(phi1)} [list $times [lrepeat [llength $times] 0.0]]
  exec tclsh $script settle [scratch short.raw]
} -returnCodes error -match glob -result {*has no vector*}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
