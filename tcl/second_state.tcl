# tclsh tcl/second_state.tcl RAWFILE
# Cycles from the release of the forced state until OUTP and OUTN, read at
# the end of each phase 2 (cycle 1 is the first phase 2 after the release),
# stay inside the band around their settled values, the last phase-2 end
# of the record. Outputs that do not come back give "no figure for cycles:
# reason" and exit 0; a record that can't be read exits 1.
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]

# The second state is a common-mode state, which the differential output
# hides, so each output is judged alone, within 0.1% of its own settled
# value (about 1.5 mV at VCM). The differential output is judged against
# 0.1% of the 0.6 V step, as in the settling rows.
set fraction 1e-3
set diff_band 0.6e-3

# The settled values stand only if neither output moved more than a
# quarter of its band over the last {margin} cycles, and the return must
# come at least that many cycles before the record ends.
set margin 3

# a settled output common mode further than this from VCM is a held wrong
# state, not a return
set cm_limit 0.1

proc no_figure {name reason} {
  puts "no figure for $name: $reason"
}

# first cycle (from 1) from which every value is within band of settled
proc first_inside {values settled band} {
  set result ""
  set index 0
  foreach value $values {
    incr index
    if {abs($value - $settled) > $band} {
      set result ""
    } elseif {$result eq ""} {
      set result $index
    }
  }
  return $result
}

# Cycle of return of one output's phase-2 ends; the last one is taken as
# settled.
proc return_cycle {label values band} {
  global margin
  set settled [lindex $values end]
  set moved [expr {abs([lindex $values end-$margin] - $settled)}]
  if {$moved > $band / 4} {
    settle::fail [format "%s still moved %.3f mV over the last %d cycles" $label [expr {$moved * 1e3}] $margin]
  }
  set cycle [first_inside $values $settled $band]
  if {$cycle > [llength $values] - $margin} {
    settle::fail "$label inside the band only from cycle $cycle of [llength $values]"
  }
  return $cycle
}

proc measure {path} {
  global fraction diff_band margin cm_limit
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set phi2 [rawfile::vector $raw v(phi2)]
  set force [rawfile::vector $raw v(force)]
  set vcm [rawfile::vector $raw v(vcm)]
  set outp [rawfile::vector $raw v(outp)]
  set outn [rawfile::vector $raw v(outn)]
  set vg_cm [rawfile::vector $raw vg_cm]
  set out_cm {}
  foreach a $outp b $outn {lappend out_cm [expr {($a + $b) / 2.0}]}
  set half [expr {[tcl::mathfunc::max {*}$phi2] / 2.0}]

  # forced window
  set forced [settle::windows $times $force 0.5]
  if {[llength $forced] != 1} {error "[llength $forced] forced windows in the record, not one"}
  lassign [lindex $forced 0] close release
  puts [format "out_cm_forced_min_v = %.4f" [settle::lowest $times $out_cm $close $release]]
  puts [format "vg_cm_forced_min_v = %.4f" [settle::lowest $times $vg_cm $close $release]]

  # phase-2 ends before the force and after the release
  set before ""
  set ends {}
  foreach window [settle::windows $times $phi2 $half] {
    lassign $window rise fall
    if {$rise > $release} {
      lappend ends [expr {$fall - 1e-9}]
    } elseif {$fall < $close} {
      set before [expr {$fall - 1e-9}]
    }
  }
  if {$before eq ""} {error "no phase 2 before the force"}
  if {[llength $ends] <= $margin} {error "[llength $ends] phase-2 ends after the release"}
  set held [expr {[settle::at $times $outp $before] - [settle::at $times $outn $before]}]
  puts [format "out_held_before_v = %.4f" $held]

  set values [dict create outp {} outn {} diff {}]
  foreach time $ends {
    set plus [settle::at $times $outp $time]
    set minus [settle::at $times $outn $time]
    dict lappend values outp $plus
    dict lappend values outn $minus
    dict lappend values diff [expr {$plus - $minus}]
  }
  set settled_cm [expr {([lindex [dict get $values outp] end] + [lindex [dict get $values outn] end]) / 2}]
  puts [format "out_settled_v = %.4f" [lindex [dict get $values diff] end]]
  puts [format "out_cm_settled_v = %.4f" $settled_cm]
  set cm_error [expr {$settled_cm - [settle::at $times $vcm [lindex $ends end]]}]
  if {abs($cm_error) > $cm_limit} {
    set reason [format "output common mode held %.3f V from VCM at the end of the record" $cm_error]
    no_figure diff_cycles $reason
    settle::fail $reason
  }

  try {
    puts "diff_cycles = [return_cycle "the differential output" [dict get $values diff] $diff_band]"
  } trap {SETTLE CIRCUIT} {message} {
    no_figure diff_cycles $message
  }
  set cycles 0
  foreach name {outp outn} {
    set list [dict get $values $name]
    set band [expr {$fraction * abs([lindex $list end])}]
    set cycles [expr {max($cycles, [return_cycle [string toupper $name] $list $band])}]
  }
  puts "cycles = $cycles"
}

if {[llength $argv] != 1} {
  puts stderr "usage: second_state.tcl RAWFILE"
  exit 2
}
try {
  measure [lindex $argv 0]
} trap {SETTLE CIRCUIT} {message} {
  no_figure cycles $message
} on error {message} {
  puts stderr "second_state.tcl: $message"
  exit 1
}
exit 0
