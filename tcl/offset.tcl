# tclsh tcl/offset.tcl RAWFILE...
# Input-referred offset and static gain error of the integrator from the
# first settled up and down steps of settle bench records, one record a
# mismatch sample; the later steps to the ends of the output range are not
# used. Each step is the differential output from the PHI2 edge to 1 ns
# before the end of its stretched phase, against the differential input
# 1 ns before the PHI1 edge that sampled it, and settle::offset gives the
# offset and gain g from the pair; the gain error is g / 0.5 - 1. Prints each
# record's figures and the mean, sigma and worst of the offset and gain
# error. Each record's figures are named after the sample in its path
# (sample_N) or else by its place. A record without an up and a down
# stretched step exits 1.
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]

proc steps {path} {
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set phi2 [rawfile::vector $raw v(phi2)]
  set half [expr {[tcl::mathfunc::max {*}$phi2] / 2.0}]
  set out [rawfile::difference $raw v(outp) v(outn)]
  set in [rawfile::difference $raw v(inp) v(inn)]
  set phi1_edges [settle::edges $times [rawfile::vector $raw v(phi1)] $half]
  set result [dict create]
  foreach window [settle::windows $times $phi2 $half 100e-9] {
    lassign $window rise time
    set sampled ""
    foreach {direction1 time1} $phi1_edges {
      if {$direction1 eq "fall" && $time1 < $rise} {set sampled $time1}
    }
    if {$sampled eq ""} {error "$path: no phase 1 before the phase 2 edge at $rise"}
    set vin [settle::at $times $in [expr {$sampled - 1e-9}]]
    set step [expr {[settle::at $times $out [expr {$time - 1e-9}]] - [settle::at $times $out $rise]}]
    set name [expr {$vin > 0 ? "up" : "down"}]
    if {[dict exists $result $name]} continue
    dict set result $name [list $vin $step]
  }
  foreach name {up down} {
    if {![dict exists $result $name]} {error "$path: no stretched $name step"}
  }
  return $result
}

proc figures {path} {
  set record [steps $path]
  try {
    lassign [settle::offset [dict get $record up] [dict get $record down]] offset gain
  } trap {SETTLE CIRCUIT} {message} {
    error "$path: $message"
  }
  list $offset [expr {$gain / 0.5 - 1}]
}

proc statistics {values} {
  set count [llength $values]
  set sum 0.0
  foreach value $values {set sum [expr {$sum + $value}]}
  set mean [expr {$sum / $count}]
  set squares 0.0
  foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
  set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
  set worst [lindex $values 0]
  foreach value $values {if {abs($value) > abs($worst)} {set worst $value}}
  list $mean $sigma $worst
}

if {[llength $argv] == 0} {
  puts stderr "usage: offset.tcl RAWFILE..."
  exit 2
}
try {
  set offsets {}
  set errors {}
  set index 0
  foreach path $argv {
    incr index
    set name record$index
    if {[regexp {sample_(\d+)} $path -> sample]} {set name sample$sample}
    lassign [figures $path] offset error
    lappend offsets $offset
    lappend errors $error
    puts [format "%s_offset_uv = %.1f" $name [expr {$offset * 1e6}]]
    puts [format "%s_gain_error_pct = %.4f" $name [expr {$error * 100}]]
  }
  lassign [statistics $offsets] mean sigma worst
  puts [format "offset_mean_uv = %.1f" [expr {$mean * 1e6}]]
  puts [format "offset_sigma_uv = %.1f" [expr {$sigma * 1e6}]]
  puts [format "offset_worst_uv = %.1f" [expr {$worst * 1e6}]]
  lassign [statistics $errors] mean sigma worst
  puts [format "gain_error_mean_pct = %.4f" [expr {$mean * 100}]]
  puts [format "gain_error_sigma_pct = %.4f" [expr {$sigma * 100}]]
  puts [format "gain_error_worst_pct = %.4f" [expr {$worst * 100}]]
} on error {message} {
  puts stderr "offset.tcl: $message"
  exit 1
}
