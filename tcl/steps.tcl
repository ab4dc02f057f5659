set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]

proc no_figure {names reason} {
  foreach name $names {puts "no figure for $name: $reason"}
}

# the figures that a whole record gives, beside those of each step
proc totals {mode} {
  expr {$mode eq "settle" ? {settle_ns slew_vus settle_fine_ns slope_min_vus offset_mv} : {settle_ns wake_ns}}
}

# Slowest of the four single-ended slopes, as a magnitude. Each side must
# move with its own half of the differential step (OUTP up and OUTN down in
# an up step), so a side dragged the wrong way by the common mode gives no
# figure.
proc slowest_side {side_slopes failures} {
  set reasons {}
  set magnitudes {}
  foreach name {up down} {
    foreach side {outp outn} {
      set key ${side}_$name
      if {![dict exists $side_slopes $key]} {
        lappend reasons "no slope_${key}_vus"
        continue
      }
      set sign [expr {($side eq "outp") == ($name eq "up") ? 1 : -1}]
      foreach slope [dict get $side_slopes $key] {
        if {$slope * $sign <= 0} {
          lappend reasons [format "slope_%s_vus of %.1f moves against the step" $key $slope]
        }
        lappend magnitudes [expr {abs($slope)}]
      }
    }
  }
  if {[llength $reasons] > 0} {
    no_figure slope_min_vus [join [concat $reasons $failures] "; "]
    return
  }
  puts [format "slope_min_vus = %.1f" [settle::worst_min $magnitudes]]
}

# offset from the first up and the first down step; their settling is
# judged by the other figures
proc offset_figure {pair} {
  foreach name {up down} {
    if {![dict exists $pair $name]} {
      no_figure offset_mv "no $name step in the record"
      return
    }
  }
  try {
    lassign [settle::offset [dict get $pair up] [dict get $pair down]] offset
    puts [format "offset_mv = %.4f" [expr {abs($offset) * 1e3}]]
  } trap {SETTLE CIRCUIT} {message} {
    no_figure offset_mv $message
  }
}

proc measure {mode path half} {
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set out [rawfile::difference $raw v(outp) v(outn)]
  set in [rawfile::difference $raw v(inp) v(inn)]
  set phi1_edges [settle::edges $times [rawfile::vector $raw v(phi1)] $half]
  set phi2_edges [settle::edges $times [rawfile::vector $raw v(phi2)] $half]
  if {$mode eq "settle"} {
    set outp [rawfile::vector $raw v(outp)]
    set outn [rawfile::vector $raw v(outn)]
    set vg_cm [rawfile::vector $raw vg_cm]
    set out_cm {}
    foreach a $outp b $outn {lappend out_cm [expr {($a + $b) / 2.0}]}
  } else {
    set pd [rawfile::vector $raw v(pd)]
    set ready [rawfile::vector $raw v(ready)]
  }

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
      if {$sampled eq ""} {settle::fail "no phase 1 before the phase 2 edge at $rise"}
      set vin [settle::at $times $in [expr {$sampled - 1e-9}]]
      lappend steps [list $rise [expr {$time - 1e-9}] [expr {0.5 * $vin}] $vin]
    }
  }
  if {[llength $steps] == 0} {settle::fail "no stretched integrate phase in the record"}

  # every measured step; a failed one voids the totals but not the others
  set settle_times {}
  set slews {}
  set fine_times {}
  set failures {}
  set first_of [dict create]
  set side_slopes [dict create]
  set pair [dict create]
  set index 0
  foreach step $steps {
    lassign $step edge end expected vin
    incr index
    set name [expr {$expected > 0 ? "up" : "down"}]
    if {![dict exists $first_of $name]} {
      dict set first_of $name $index
      set raw_step [expr {[settle::at $times $out $end] - [settle::at $times $out $edge]}]
      dict set pair $name [list $vin $raw_step]
    }
    try {
      set result [settle::step $times $out $edge $end $expected]
      set ns [expr {[dict get $result settle] * 1e9}]
      lappend settle_times $ns
      puts [format "step%d_%s_ns = %.3f" $index $name $ns]
      if {$index == 1} {set first_step $ns}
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
          set slope [settle::slope $times [set $side] $edge $end]
          puts [format "slope_%s_%s_vus = %.1f" $side $name [expr {$slope * 1e-6}]]
          dict lappend side_slopes ${side}_$name [expr {$slope * 1e-6}]
        }
        foreach label {out_cm vg_cm} {
          set lowest [settle::lowest $times [set $label] $edge [expr {$edge + 40e-9}]]
          puts [format "%s_min_%s_v = %.4f" $label $name $lowest]
        }
        set fine [settle::step $times $out $edge $end $expected 1e-4]
        lappend fine_times [expr {[dict get $fine settle] * 1e9}]
        puts [format "settle_fine_%s_ns = %.3f" $name [lindex $fine_times end]]
      }
    } trap {SETTLE CIRCUIT} {message} {
      puts "step $index ($name): $message"
      lappend failures "step $index: $message"
    }
  }

  if {$mode eq "settle"} {
    foreach name {up down} {
      if {![dict exists $first_of $name]} {lappend failures "no $name step in the record"}
    }
    slowest_side $side_slopes $failures
    offset_figure $pair
    if {[llength $failures] > 0} {
      no_figure {settle_ns slew_vus settle_fine_ns} [join $failures "; "]
      return
    }
    puts [format "settle_ns = %.3f" [settle::worst_max $settle_times]]
    puts [format "slew_vus = %.1f" [settle::worst_min $slews]]
    puts [format "settle_fine_ns = %.3f" [settle::worst_max $fine_times]]
    return
  }

  if {[llength $failures] > 0} {
    no_figure settle_ns [join $failures "; "]
  } else {
    puts [format "settle_ns = %.3f" [settle::worst_max $settle_times]]
  }

  # wake: PD fall to READY rise, given only when the first step after READY
  # settles in 40 ns with the expected size
  set pd_fall ""
  foreach {direction time} [settle::edges $times $pd $half] {
    if {$direction eq "fall"} {set pd_fall $time; break}
  }
  if {$pd_fall eq ""} {error "PD is never released in the record"}
  try {
    set ready_rise ""
    foreach {direction time} [settle::edges $times $ready $half] {
      if {$direction eq "rise"} {set ready_rise $time; break}
    }
    if {$ready_rise eq ""} {settle::fail "READY never rises"}
    set next_edge ""
    foreach {direction time} $phi2_edges {
      if {$direction eq "rise" && $time > $ready_rise} {set next_edge $time; break}
    }
    if {$next_edge != [lindex $steps 0 0]} {
      settle::fail "the first integrate phase after READY is not a measured one"
    }
    if {![info exists first_step]} {settle::fail "the first step after READY failed"}
    if {$first_step > 40} {
      settle::fail [format "first step after READY settles in %.2f ns, over 40 ns" $first_step]
    }
    set wake [expr {($ready_rise - $pd_fall) * 1e9}]
    puts [format "wake_ns = %.1f" $wake]
    puts [format "wake_margin_ns = %.1f" [expr {2000 - $wake}]]
  } trap {SETTLE CIRCUIT} {message} {
    no_figure wake_ns $message
  }
}

lassign $argv mode path
if {$mode ni {settle integrate} || $path eq ""} {
  puts stderr "usage: steps.tcl settle|integrate RAWFILE"
  exit 2
}
if {![info exists env(SIGNOFF_VDDD)]} {
  puts stderr "SIGNOFF_VDDD is not set"
  exit 2
}

try {
  measure $mode $path [expr {$env(SIGNOFF_VDDD) / 2.0}]
} trap {SETTLE CIRCUIT} {message} {
  # a wrong, inverted or flat step fails its rows, and the script still exits 0
  no_figure [totals $mode] $message
} on error {message} {
  puts stderr "steps.tcl: $message"
  exit 1
}
exit 0
