# tclsh tcl/gain.tcl RAWFILE
# DC gain of the OTA in the loop: at the end of each stretched integrate
# phase the differential output and the differential virtual ground are
# read; the gain between neighbouring output levels is dVod/dVvg. An output
# that misses its level prints the reason and no figure (exit 0); a record
# that can't be read exits 1.
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]

proc measure {path half} {
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set out [rawfile::difference $raw v(outp) v(outn)]
  set vg [rawfile::vector $raw vg_diff]

  # output and virtual ground 1 ns before each stretched phase ends
  set levels [dict create]
  foreach window [settle::windows $times [rawfile::vector $raw v(phi2)] $half 100e-9] {
    set at [expr {[lindex $window 1] - 1e-9}]
    set vod [settle::at $times $out $at]
    set nominal [expr {round($vod / 0.6) * 6}]
    if {abs($vod - $nominal / 10.0) > 0.06} {
      settle::fail [format "output at %.4f V, not near a 0.6 V step" $vod]
    }
    dict set levels $nominal [list $vod [settle::at $times $vg $at]]
  }
  foreach nominal {-12 -6 0 6 12} {
    if {![dict exists $levels $nominal]} {
      settle::fail "no stretched phase ends near [expr {$nominal / 10.0}] V"
    }
  }

  # gains between neighbours, the inner two set the row
  set inner {}
  foreach {low high name} {-12 -6 gain_low_db -6 0 {} 0 6 {} 6 12 gain_high_db} {
    lassign [dict get $levels $low] vod_low vg_low
    lassign [dict get $levels $high] vod_high vg_high
    if {$vg_high == $vg_low} {settle::fail "virtual ground did not move between $low and $high"}
    set gain [expr {abs(($vod_high - $vod_low) / ($vg_high - $vg_low))}]
    set db [expr {20 * log10($gain)}]
    puts [format "gain_%s_%s_db = %.2f" [string map {- m} $low] [string map {- m} $high] $db]
    if {$name eq ""} {lappend inner $db} else {puts [format "%s = %.2f" $name $db]}
  }
  puts [format "gain_db = %.2f" [settle::worst_min $inner]]
  lassign [dict get $levels 0] vod_zero vg_zero
  puts [format "offset_uv = %.3f" [expr {$vg_zero * 1e6}]]
}

lassign $argv path
if {$path eq "" || ![info exists env(SIGNOFF_VDDD)]} {
  puts stderr "usage: gain.tcl RAWFILE, with SIGNOFF_VDDD set"
  exit 2
}

try {
  measure $path [expr {$env(SIGNOFF_VDDD) / 2.0}]
} trap {SETTLE CIRCUIT} {message} {
  puts "no figure for gain_db: $message"
} on error {message} {
  puts stderr "gain.tcl: $message"
  exit 1
}
exit 0
