package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set times [time_axis 150e-9 0.05e-9]

test settle-1.1 {rising exponential, tau 2 ns, settles in tau ln 1000} -body {
  set result [settle::step $times [exponential $times 10e-9 0.3 2e-9] 10e-9 150e-9 0.3]
  expr {abs([dict get $result settle] - 2e-9 * log(1000)) < 0.01 * 2e-9 * log(1000)}
} -result 1

test settle-1.2 {rising exponential, tau 4 ns, twice the time} -body {
  set result [settle::step $times [exponential $times 10e-9 0.3 4e-9] 10e-9 150e-9 0.3]
  expr {abs([dict get $result settle] - 4e-9 * log(1000)) < 0.01 * 4e-9 * log(1000)}
} -result 1

test settle-1.3 {falling exponential from a base} -body {
  set result [settle::step $times [exponential $times 10e-9 -0.3 3e-9 0.3] 10e-9 150e-9 -0.3]
  expr {abs([dict get $result settle] - 3e-9 * log(1000)) < 0.01 * 3e-9 * log(1000)}
} -result 1

test settle-1.4 {0.01% band takes tau ln 10000} -body {
  set result [settle::step $times [exponential $times 10e-9 0.3 2e-9] 10e-9 150e-9 0.3 1e-4]
  expr {abs([dict get $result settle] - 2e-9 * log(10000)) < 0.01 * 2e-9 * log(10000)}
} -result 1

test settle-1.5 {tail time constant fitted} -body {
  set result [settle::step $times [exponential $times 10e-9 0.3 2.5e-9] 10e-9 150e-9 0.3]
  expr {abs([dict get $result tau] - 2.5e-9) < 0.01 * 2.5e-9}
} -result 1

test settle-1.6 {step and settled value reported} -body {
  set result [settle::step $times [exponential $times 10e-9 -0.3 2e-9 0.3] 10e-9 150e-9 -0.3]
  format "%.4f %.4f %.4f" [dict get $result initial] [dict get $result final] [dict get $result step]
} -result {0.3000 0.0000 -0.3000}

# two steps in one record, in both orders
set long [time_axis 300e-9 0.05e-9]
set up_fast_down_slow [add [exponential $long 10e-9 0.3 2e-9] [exponential $long 160e-9 -0.3 4e-9]]
set down_fast_up_slow [add [exponential $long 10e-9 -0.3 2e-9 0.3] [exponential $long 160e-9 0.3 4e-9]]

test settle-2.1 {rise then fall: each window measured apart} -body {
  set first [dict get [settle::step $long $up_fast_down_slow 10e-9 150e-9 0.3] settle]
  set second [dict get [settle::step $long $up_fast_down_slow 160e-9 300e-9 -0.3] settle]
  list [expr {abs($first - 2e-9 * log(1000)) < 0.14e-9}] [expr {abs($second - 4e-9 * log(1000)) < 0.28e-9}]
} -result {1 1}

test settle-2.2 {fall then rise: each window measured apart} -body {
  set first [dict get [settle::step $long $down_fast_up_slow 10e-9 150e-9 -0.3] settle]
  set second [dict get [settle::step $long $down_fast_up_slow 160e-9 300e-9 0.3] settle]
  list [expr {abs($first - 2e-9 * log(1000)) < 0.14e-9}] [expr {abs($second - 4e-9 * log(1000)) < 0.28e-9}]
} -result {1 1}

test settle-2.3 {worst settling time in both orders} -body {
  list [settle::worst_max {13.8 27.6}] [settle::worst_max {27.6 13.8}]
} -result {27.6 27.6}

test settle-2.4 {worst slew in both orders} -body {
  list [settle::worst_min {150 210}] [settle::worst_min {210 150}]
} -result {150 150}

# steps that must give no figure
test settle-3.1 {half-size step fails} -body {
  settle::step $times [exponential $times 10e-9 0.15 2e-9] 10e-9 150e-9 0.3
} -returnCodes error -match glob -result {step 0.15 V against 0.3 V expected}

test settle-3.2 {inverted step fails} -body {
  settle::step $times [exponential $times 10e-9 -0.3 2e-9 0.3] 10e-9 150e-9 0.3
} -returnCodes error -match glob -result {step -0.3 V against 0.3 V expected}

test settle-3.3 {flat record fails} -body {
  settle::step $times [lrepeat [llength $times] 0.3] 10e-9 150e-9 0.3
} -returnCodes error -match glob -result {step 0 V against 0.3 V expected}

test settle-3.4 {record still moving at the end of the window fails} -body {
  set ramp {}
  foreach time $times {lappend ramp [expr {$time < 10e-9 ? 0.0 : 0.3 * ($time - 10e-9) / 140e-9}]}
  settle::step $times $ramp 10e-9 150e-9 0.3
} -returnCodes error -match glob -result {record does not settle*}

test settle-3.5 {window outside the record fails} -body {
  settle::step $times [exponential $times 10e-9 0.3 2e-9] 10e-9 200e-9 0.3
} -returnCodes error -match glob -result {time * outside the record}

test settle-3.6 {a failed step is the circuit's, a window outside the record is not} -body {
  catch {settle::step $times [exponential $times 10e-9 -0.3 2e-9 0.3] 10e-9 150e-9 0.3} message step_options
  catch {settle::step $times [exponential $times 10e-9 0.3 2e-9] 10e-9 200e-9 0.3} message window_options
  list [dict get $step_options -errorcode] [expr {[dict get $window_options -errorcode] eq {SETTLE CIRCUIT}}]
} -result {{SETTLE CIRCUIT} 0}

# slope between 20% and 80%
proc slewed {times start rate size} {
  set result {}
  foreach time $times {
    set value [expr {$time <= $start ? 0.0 : $rate * ($time - $start)}]
    if {abs($value) > abs($size)} {set value $size}
    lappend result $value
  }
  return $result
}

test slope-1.1 {rising ramp of 150 V/us} -body {
  set slope [settle::slope $times [slewed $times 10e-9 150e6 0.3] 10e-9 150e-9]
  expr {abs($slope - 150e6) < 1.5e6}
} -result 1

test slope-1.2 {falling ramp of 300 V/us keeps its sign} -body {
  set slope [settle::slope $times [slewed $times 10e-9 -300e6 -0.3] 10e-9 150e-9]
  expr {abs($slope + 300e6) < 3e6}
} -result 1

test slope-1.3 {flat record has no edge} -body {
  settle::slope $times [lrepeat [llength $times] 0.1] 10e-9 150e-9
} -returnCodes error -match glob -result {no edge*}

test edges-1.1 {rising and falling crossings in order} -body {
  set square {}
  foreach time $times {lappend square [expr {($time > 20e-9 && $time < 60e-9) ? 1.2 : 0.0}]}
  set result {}
  foreach {direction time} [settle::edges $times $square 0.6] {
    lappend result $direction [expr {round($time * 1e9)}]
  }
  set result
} -result {rise 20 fall 60}

# settle::offset on step pairs of gain 0.5 with an offset of +3 mV and
# uneven inputs, where a swapped or mispaired step reads far from 3 mV
test offset-pair-1.1 {known offset and gain with their signs} -body {
  lassign [settle::offset {1.2 0.6015} {-0.8 -0.3985}] offset gain
  list [format %.6f $offset] [format %.6f $gain]
} -result {0.003000 0.500000}

test offset-pair-1.2 {a negative offset keeps its sign} -body {
  lassign [settle::offset {1.2 0.599} {-0.8 -0.401}] offset gain
  format %.6f $offset
} -result -0.002000

test offset-pair-1.3 {each step goes with its own input} -body {
  set right [lindex [settle::offset {1.2 0.6015} {-0.8 -0.3985}] 0]
  set crossed [lindex [settle::offset {1.2 0.6015} {-1.2 -0.3985}] 0]
  expr {abs($right - 0.003) < 1e-9 && abs($crossed - 0.003) > 0.1}
} -result 1

test offset-pair-2.1 {steps against the input are the circuit's failure} -body {
  catch {settle::offset {1.2 -0.6} {-1.2 0.6}} message options
  list [dict get $options -errorcode] $message
} -result {{SETTLE CIRCUIT} {steps of -0.6 and 0.6 V do not follow the input}}

test offset-pair-2.2 {up and down given the other way round fail} -body {
  catch {settle::offset {-0.8 -0.3985} {1.2 0.6015}} message options
  list [dict get $options -errorcode] $message
} -result {NONE {inputs of -0.8 and 1.2 V are no up and down pair}}

test offset-pair-2.3 {a garbled step fails} -body {
  settle::offset {1.2 0.6x} {-1.2 -0.6}
} -returnCodes error -result {step value '0.6x' is no number}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
