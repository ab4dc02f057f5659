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

# layers of the layout cases, by their names in the SG13G2 GDS
set layout_layers {
  Activ {1 0} Cont {6 0} nSDblock {7 21} Metal1 {8 0} Metal2 {10 0} pSD {14 0}
  Metal3 {30 0} NWell {31 0} PWellblock {46 21} Metal4 {50 0} Metal5 {67 0}
  TopMetal2 {134 0}
}

# text of a layout case in tests/cases/layout_rules
proc layout_case {name {map {}}} {
  set channel [open [file join $::root tests cases layout_rules $name.txt]]
  set text [read $channel]
  close $channel
  return [string map $map $text]
}

proc gds_record {type kind {payload ""}} {
  if {$kind == 6 && [string length $payload] % 2} {append payload \x00}
  return [binary format Sucucu [expr {[string length $payload] + 4}] $type $kind]$payload
}

# GDSII eight-byte real
proc gds_real {value} {
  if {$value == 0} {return [binary format W 0]}
  set sign [expr {$value < 0 ? 1 : 0}]
  set value [expr {abs($value)}]
  set exponent 64
  while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
  while {$value < 1.0 / 16} {set value [expr {$value * 16.0}]; incr exponent -1}
  set fraction [expr {wide(round($value * 2.0 ** 56))}]
  return [binary format W [expr {($sign << 63) | ($exponent << 56) | $fraction}]]
}

proc gds_points {points} {
  set values {}
  foreach value $points {lappend values [expr {round($value * 1000)}]}
  return [gds_record 16 3 [binary format I* $values]]
}

# Writes a layout case as GDSII with 1 nm database units. Each line of the
# text is one of (lengths in um, # starts a comment):
#   cell NAME
#   LAYER x0 y0 x1 y1
#   polygon LAYER x y x y ...
#   path LAYER width x y x y ...
#   sref CELL x y ?rotate DEGREES? ?mirror?
#   aref CELL x y COLUMNS ROWS PITCH_X PITCH_Y ?rotate DEGREES? ?mirror?
proc write_gds {path text} {
  set stream [gds_record 0 2 [binary format S 600]]
  append stream [gds_record 1 2 [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]]
  append stream [gds_record 2 6 cases]
  append stream [gds_record 3 5 [gds_real 0.001][gds_real 1e-9]]
  set open 0
  foreach line [split $text \n] {
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} continue
    set words [regexp -all -inline {\S+} $line]
    set rest [lrange $words 1 end]
    switch -- [lindex $words 0] {
      cell {
        if {$open} {append stream [gds_record 7 0]}
        append stream [gds_record 5 2 [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]]
        append stream [gds_record 6 6 [lindex $words 1]]
        set open 1
      }
      polygon {
        lassign [dict get $::layout_layers [lindex $rest 0]] layer datatype
        set points [lrange $rest 1 end]
        append stream [gds_record 8 0] [gds_record 13 2 [binary format S $layer]]
        append stream [gds_record 14 2 [binary format S $datatype]]
        append stream [gds_points [concat $points [lrange $points 0 1]]] [gds_record 17 0]
      }
      path {
        lassign [dict get $::layout_layers [lindex $rest 0]] layer datatype
        append stream [gds_record 9 0] [gds_record 13 2 [binary format S $layer]]
        append stream [gds_record 14 2 [binary format S $datatype]]
        append stream [gds_record 15 3 [binary format I [expr {round([lindex $rest 1] * 1000)}]]]
        append stream [gds_points [lrange $rest 2 end]] [gds_record 17 0]
      }
      sref - aref {
        set kind [lindex $words 0]
        set count [expr {$kind eq "sref" ? 3 : 7}]
        lassign $rest name x y columns rows pitch_x pitch_y
        set options [lrange $rest $count end]
        set angle 0
        if {[set at [lsearch $options rotate]] >= 0} {set angle [lindex $options $at+1]}
        set mirror [expr {"mirror" in $options ? 0x8000 : 0}]
        append stream [gds_record [expr {$kind eq "sref" ? 10 : 11}] 0] [gds_record 18 6 $name]
        append stream [gds_record 26 1 [binary format S $mirror]] [gds_record 28 5 [gds_real $angle]]
        if {$kind eq "sref"} {
          append stream [gds_points [list $x $y]]
        } else {
          append stream [gds_record 19 2 [binary format SS $columns $rows]]
          append stream [gds_points [list $x $y [expr {$x + $columns * $pitch_x}] $y \
            $x [expr {$y + $rows * $pitch_y}]]]
        }
        append stream [gds_record 17 0]
      }
      default {
        lassign [dict get $::layout_layers [lindex $words 0]] layer datatype
        lassign $rest x0 y0 x1 y1
        append stream [gds_record 8 0] [gds_record 13 2 [binary format S $layer]]
        append stream [gds_record 14 2 [binary format S $datatype]]
        append stream [gds_points [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]] [gds_record 17 0]
      }
    }
  }
  if {$open} {append stream [gds_record 7 0]}
  append stream [gds_record 4 0]
  set channel [open $path wb]
  puts -nonewline $channel $stream
  close $channel
  return $path
}
