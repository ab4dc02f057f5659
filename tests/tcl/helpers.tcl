set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl settle.tcl]

# record of named vectors, written as ngspice writes a transient raw file
proc write_raw {path names columns {format binary}} {
  set count [llength $names]
  set points [llength [lindex $columns 0]]
  set header "Title: test record\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
  append header "No. Variables: $count\nNo. Points: $points\nVariables:\n"
  set index 0
  foreach name $names {
    append header "\t$index\t$name\t[expr {$index == 0 ? "time" : "voltage"}]\n"
    incr index
  }
  set channel [open $path wb]
  if {$format eq "binary"} {
    puts -nonewline $channel "${header}Binary:\n"
    for {set point 0} {$point < $points} {incr point} {
      foreach column $columns {
        puts -nonewline $channel [binary format q [lindex $column $point]]
      }
    }
  } else {
    puts -nonewline $channel "${header}Values:\n"
    for {set point 0} {$point < $points} {incr point} {
      set index 0
      foreach column $columns {
        if {$index == 0} {
          puts $channel " $point\t[lindex $column $point]"
        } else {
          puts $channel "\t[lindex $column $point]"
        }
        incr index
      }
    }
  }
  close $channel
}

# first-order step of size amplitude from start, time constant tau
proc exponential {times start amplitude tau {base 0.0}} {
  set result {}
  foreach time $times {
    if {$time <= $start} {
      lappend result $base
    } else {
      lappend result [expr {$base + $amplitude * (1.0 - exp(-($time - $start) / $tau))}]
    }
  }
  return $result
}

proc time_axis {stop step} {
  set result {}
  for {set index 0} {$index * $step <= $stop + 1e-18} {incr index} {
    lappend result [expr {$index * $step}]
  }
  return $result
}

proc add {a b} {
  set result {}
  foreach x $a y $b {lappend result [expr {$x + $y}]}
  return $result
}

proc scratch {name} {
  set folder [file join [tcltest::temporaryDirectory] scratch]
  file mkdir $folder
  return [file join $folder $name]
}
