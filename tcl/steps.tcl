# tclsh tcl/steps.tcl settle|integrate RAWFILE
# Finds the stretched integrate phases (PHI2 high for more than 100 ns) in a
# bench record and prints the settling figures of each as "name = number".
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]

lassign $argv mode path
if {$mode ni {settle integrate} || $path eq ""} {
  puts stderr "usage: steps.tcl settle|integrate RAWFILE"
  exit 2
}
if {![info exists env(SIGNOFF_VDDD)]} {
  puts stderr "SIGNOFF_VDDD is not set"
  exit 2
}
set half [expr {$env(SIGNOFF_VDDD) / 2.0}]
set raw [rawfile::read $path]
set times [rawfile::vector $raw time]

set out [rawfile::difference $raw v(outp) v(outn)]
set in [rawfile::difference $raw v(inp) v(inn)]
set phi1_edges [settle::edges $times [rawfile::vector $raw v(phi1)] $half]
set phi2_edges [settle::edges $times [rawfile::vector $raw v(phi2)] $half]

# stretched phases and the input sampled before each
set steps {}
set rise ""
foreach {direction time} $phi2_edges {
  if {$direction eq "rise"} {
    set rise $time
  } elseif {$rise ne "" && $time - $rise > 100e-9} {
    set sampled ""
    foreach {direction1 time1} $phi1_edges {
      if {$direction1 eq "fall" && $time1 < $rise} {set sampled $time1}
    }
    if {$sampled eq ""} {error "no phase 1 before the phase 2 edge at $rise"}
    set expected [expr {0.5 * [settle::at $times $in [expr {$sampled - 1e-9}]]}]
    lappend steps [list $rise [expr {$time - 1e-9}] $expected]
  }
}
if {[llength $steps] == 0} {error "no stretched integrate phase in $path"}

# every measured step
set settle_times {}
set index 0
foreach step $steps {
  lassign $step edge end expected
  incr index
  set result [settle::step $times $out $edge $end $expected]
  set name [expr {$expected > 0 ? "up" : "down"}]
  set ns [expr {[dict get $result settle] * 1e9}]
  lappend settle_times $ns
  puts [format "step%d_%s_ns = %.3f" $index $name $ns]
  dict set first_of $name $index
  if {$mode eq "settle"} {
    set tau [dict get $result tau]
    if {$tau eq ""} {
      puts "step $index: tail too short for a time constant fit"
    } else {
      puts [format "tau_%s_ns = %.3f" $name [expr {$tau * 1e9}]]
    }
    lappend slews [expr {abs([settle::slope $times $out $edge $end]) * 1e-6}]
    puts [format "slew_%s_vus = %.1f" $name [lindex $slews end]]
    foreach side {outp outn} {
      set slope [settle::slope $times [rawfile::vector $raw v($side)] $edge $end]
      puts [format "slope_%s_%s_vus = %.1f" $side $name [expr {$slope * 1e-6}]]
    }
    set out_cm {}
    foreach a [rawfile::vector $raw v(outp)] b [rawfile::vector $raw v(outn)] {
      lappend out_cm [expr {($a + $b) / 2.0}]
    }
    foreach {label vector} [list out_cm $out_cm vg_cm [rawfile::vector $raw vg_cm]] {
      set lowest [settle::lowest $times $vector $edge [expr {$edge + 40e-9}]]
      puts [format "%s_min_%s_v = %.4f" $label $name $lowest]
    }
    set fine [settle::step $times $out $edge $end $expected 1e-4]
    lappend fine_times [expr {[dict get $fine settle] * 1e9}]
    puts [format "settle_fine_%s_ns = %.3f" $name [lindex $fine_times end]]
  }
  if {$index == 1} {set first_step $ns}
}
puts [format "settle_ns = %.3f" [settle::worst_max $settle_times]]

if {$mode eq "settle"} {
  foreach name {up down} {
    if {![dict exists $first_of $name]} {error "no $name step measured"}
  }
  puts [format "slew_vus = %.1f" [settle::worst_min $slews]]
  puts [format "settle_fine_ns = %.3f" [settle::worst_max $fine_times]]
  exit 0
}

# wake: PD fall to READY rise, given only when the first step after READY
# settles in 40 ns (its size was checked above)
set pd_fall ""
foreach {direction time} [settle::edges $times [rawfile::vector $raw v(pd)] $half] {
  if {$direction eq "fall"} {set pd_fall $time; break}
}
set ready_rise ""
foreach {direction time} [settle::edges $times [rawfile::vector $raw v(ready)] $half] {
  if {$direction eq "rise"} {set ready_rise $time; break}
}
if {$pd_fall eq "" || $ready_rise eq ""} {error "no PD release or no READY in $path"}
set first_edge [lindex $steps 0 0]
foreach {direction time} $phi2_edges {
  if {$direction eq "rise" && $time > $ready_rise} {set next_edge $time; break}
}
if {![info exists next_edge] || $next_edge != $first_edge} {
  error "the first integrate phase after READY is not a measured one"
}
if {$first_step > 40} {
  error [format "first step after READY settles in %.2f ns, over 40 ns: no wake figure" $first_step]
}
set wake [expr {($ready_rise - $pd_fall) * 1e9}]
puts [format "wake_ns = %.1f" $wake]
puts [format "wake_margin_ns = %.1f" [expr {2000 - $wake}]]
