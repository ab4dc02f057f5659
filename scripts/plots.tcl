# tclsh scripts/plots.tcl step|loop|gain|wake PNG LABEL=RAWFILE...
# Reads the raw files of simulation runs, writes their curves as gnuplot
# data and a gnuplot script under build/plots, and runs gnuplot for PNG.
# A missing, garbled or unexpected record exits non-zero and leaves no PNG.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl rawfile.tcl]
source [file join $here .. tcl settle.tcl]

proc write_columns {path rows} {
  set channel [open $path w]
  foreach row $rows {puts $channel [join $row " "]}
  close $channel
}

proc vector_max {values} {
  set result [lindex $values 0]
  foreach value $values {if {$value > $result} {set result $value}}
  return $result
}

# stretched integrate phases (PHI2 high for more than 100 ns) as {rise fall}
proc stretched {times phi2} {
  settle::windows $times $phi2 [expr {[vector_max $phi2] / 2.0}] 100e-9
}

# the up step of a settle record: time from the PHI2 edge at the pin, the
# differential output and its distance from the settled value in parts of
# the step
proc step_rows {path} {
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set out [rawfile::difference $raw v(outp) v(outn)]
  foreach phase [stretched $times [rawfile::vector $raw v(phi2)]] {
    lassign $phase rise fall
    set initial [settle::at $times $out $rise]
    set final [settle::at $times $out [expr {$fall - 1e-9}]]
    set step [expr {$final - $initial}]
    if {$step < 0.3} continue
    set rows {}
    foreach time $times value $out {
      set relative [expr {$time - $rise}]
      if {$relative < -5e-9 || $relative > 60e-9} continue
      set error [expr {max(abs($value - $final) / $step, 1e-6)}]
      lappend rows [list [expr {$relative * 1e9}] $value $error]
    }
    return $rows
  }
  error "$path: no stretched integrate phase with an up step"
}

# both phase-2 loops of an stb record against frequency
proc loop_rows {path} {
  set raw [rawfile::read $path]
  set rows {}
  foreach frequency [rawfile::vector $raw frequency] dm_db [rawfile::vector $raw dm_db] \
      dm_deg [rawfile::vector $raw dm_deg] cm_db [rawfile::vector $raw cm_db] \
      cm_deg [rawfile::vector $raw cm_deg] {
    lappend rows [list $frequency $dm_db $dm_deg $cm_db $cm_deg]
  }
  return $rows
}

# gain between neighbouring points of a DC sweep, at their mean output
proc sweep_rows {path} {
  set raw [rawfile::read $path]
  set rows {}
  set previous ""
  foreach vod [rawfile::vector $raw vod] vg [rawfile::vector $raw vg_diff] {
    if {$previous ne ""} {
      lassign $previous vod0 vg0
      if {$vg != $vg0 && abs($vod - $vod0) > 1e-4} {
        set gain [expr {abs(($vod - $vod0) / ($vg - $vg0))}]
        lappend rows [list [expr {($vod + $vod0) / 2.0}] [expr {20.0 * log10($gain)}]]
      }
    }
    set previous [list $vod $vg]
  }
  if {[llength $rows] < 10} {error "$path: fewer than 10 points in the sweep"}
  return $rows
}

# gain between neighbouring levels of a gain bench record, as gain.tcl
# reads them: the last phase ending near each of the five levels
proc bench_rows {path} {
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set out [rawfile::difference $raw v(outp) v(outn)]
  set vg [rawfile::vector $raw vg_diff]
  set levels [dict create]
  foreach phase [stretched $times [rawfile::vector $raw v(phi2)]] {
    set at [expr {[lindex $phase 1] - 1e-9}]
    set vod [settle::at $times $out $at]
    dict set levels [expr {round($vod / 0.6)}] [list $vod [settle::at $times $vg $at]]
  }
  if {[lsort -integer [dict keys $levels]] ne {-2 -1 0 1 2}} {
    error "$path: stretched phases do not end near the five levels"
  }
  set rows {}
  foreach key {-2 -1 0 1 2} {
    set level [dict get $levels $key]
    if {[info exists previous]} {
      lassign $previous vod0 vg0
      lassign $level vod vg
      set gain [expr {abs(($vod - $vod0) / ($vg - $vg0))}]
      lappend rows [list [expr {($vod + $vod0) / 2.0}] [expr {20.0 * log10($gain)}]]
    }
    set previous $level
  }
  return $rows
}

# pins of the wake-up, in microseconds
proc wake_rows {path} {
  set raw [rawfile::read $path]
  set rows {}
  foreach time [rawfile::vector $raw time] pd [rawfile::vector $raw v(pd)] \
      ready [rawfile::vector $raw v(ready)] phi1 [rawfile::vector $raw v(phi1)] \
      outp [rawfile::vector $raw v(outp)] outn [rawfile::vector $raw v(outn)] {
    lappend rows [list [expr {$time * 1e6}] $pd $ready $phi1 $outp $outn]
  }
  return $rows
}

proc plot_lines {files using titles {style lines}} {
  set items {}
  set index 1
  foreach file $files title $titles {
    lappend items "'$file' using $using with $style linetype $index title '$title'"
    incr index
  }
  return [join $items ", \\\n  "]
}

lassign $argv figure png
set runs {}
foreach argument [lrange $argv 2 end] {
  if {![regexp {^([^=]+)=(.+)$} $argument -> label path]} {
    puts stderr "plots.tcl: '$argument' is not LABEL=RAWFILE"
    exit 2
  }
  lappend runs $label $path
}
if {$figure ni {step loop gain wake} || $png eq "" || [llength $runs] == 0} {
  puts stderr "usage: plots.tcl step|loop|gain|wake PNG LABEL=RAWFILE..."
  exit 2
}

set work [file join [file dirname $here] build plots $figure]
file mkdir $work
set files {}
set labels {}
try {
  foreach {label path} $runs {
    set kind $figure
    if {$figure eq "gain"} {
      set kind [expr {[string match bench* $label] ? "bench" : "sweep"}]
    }
    set file [file join $work [string map {: _ " " _} $label].dat]
    write_columns $file [${kind}_rows $path]
    lappend files $file
    lappend labels [string map {_ " "} $label]
  }
} on error {message} {
  puts stderr "plots.tcl: $message"
  exit 1
}

set script "set encoding utf8\nset terminal pngcairo size 640,480 font 'Sans,9'\nset output '$png'\nset grid\n"
switch -- $figure {
  step {
    append script "set multiplot layout 2,1\nset xrange \[-5:60\]\nset key bottom right\n"
    append script "set ylabel 'OUTP - OUTN (V)'\nset format x ''\n"
    append script "plot [plot_lines $files 1:2 $labels]\n"
    append script "set format x '%g'\nset xlabel 'time from the PHI2 edge at the pin (ns)'\n"
    append script "set ylabel 'error (part of the step)'\nset logscale y\n"
    append script "set format y '10^{%L}'\nset yrange \[1e-5:2\]\nset key top right\n"
    append script "plot [plot_lines $files 1:3 $labels], 1e-3 with lines dashtype 2 linecolor 'black' title '0.1%'\n"
    append script "unset multiplot\n"
  }
  loop {
    set differential {}
    set common {}
    foreach label $labels {
      lappend differential "$label differential"
      lappend common "$label common mode"
    }
    append script "set multiplot layout 2,1\nset logscale x\nset xrange \[1e5:1e10\]\nset format x ''\n"
    append script "set ylabel 'loop gain (dB)'\nset yrange \[-40:100\]\nset key top right maxrows 4\n"
    append script "plot [plot_lines $files 1:2 $differential], \\\n  "
    append script "[string map {"with lines" "with lines dashtype 2"} [plot_lines $files 1:4 $common]]\n"
    append script "set format x '10^{%L}'\nset xlabel 'frequency (Hz)'\nset ylabel 'loop phase (deg)'\n"
    append script "set yrange \[-270:0\]\nunset key\n"
    append script "plot [plot_lines $files 1:3 $differential], \\\n  "
    append script "[string map {"with lines" "with lines dashtype 2"} [plot_lines $files 1:5 $common]]\n"
    append script "unset multiplot\n"
  }
  gain {
    set items {}
    set index 1
    foreach file $files label $labels {
      if {[string match bench* $label]} {
        lappend items "'$file' using 1:2 with linespoints pointtype 7 linecolor 'black' title '$label'"
      } else {
        lappend items "'$file' using 1:2 with lines linetype $index title '$label'"
        incr index
      }
    }
    append script "set xlabel 'differential output OUTP - OUTN (V)'\nset ylabel 'open-loop DC gain (dB)'\n"
    append script "set xrange \[-1.2:1.2\]\nset key bottom center\n"
    append script "set arrow from -0.6, graph 0 to -0.6, graph 1 nohead dashtype 2\n"
    append script "set arrow from 0.6, graph 0 to 0.6, graph 1 nohead dashtype 2\n"
    append script "plot [join $items ", \\\n  "]\n"
  }
  wake {
    set file [lindex $files 0]
    append script "set multiplot layout 2,1\nset format x ''\nset ylabel 'VDDD pins (V)'\nset key right center\n"
    append script "set yrange \[-0.1:1.5\]\n"
    append script "plot '$file' using 1:4 with lines linecolor 'grey' title 'PHI1', "
    append script "'$file' using 1:2 with lines linetype 1 linewidth 2 title 'PD', "
    append script "'$file' using 1:3 with lines linetype 2 linewidth 2 title 'READY'\n"
    append script "set format x '%g'\nset xlabel 'time (\u00b5s)'\nset ylabel 'outputs (V)'\n"
    append script "set yrange \[0.9:2.1\]\nset key left top\n"
    append script "plot '$file' using 1:5 with lines linetype 3 title 'OUTP', '$file' using 1:6 with lines linetype 4 title 'OUTN'\n"
    append script "unset multiplot\n"
  }
}

set gp [file join $work $figure.gp]
set channel [open $gp w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel $script
close $channel
file delete $png
if {[catch {exec gnuplot $gp 2>@ stderr} message]} {
  puts stderr "plots.tcl: gnuplot failed: $message"
  exit 1
}
if {![file exists $png] || [file size $png] == 0} {
  puts stderr "plots.tcl: gnuplot wrote no $png"
  exit 1
}
