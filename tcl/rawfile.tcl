package provide rawfile 1.0

namespace eval rawfile {
  namespace export read
}

# Reads one real plot of an ngspice raw file, binary or ascii, and returns a
# dict: names (in file order) and one list of values for each name. Any
# deviation from the format is an error, never a shorter record.
proc rawfile::read {path} {
  if {![file exists $path]} {error "raw file $path does not exist"}
  set channel [open $path rb]
  set data [::read $channel]
  close $channel

  set offset 0
  set header [dict create]
  set names {}
  set format ""
  while {$format eq ""} {
    set end [string first \n $data $offset]
    if {$end < 0} {error "raw file $path: header ends early"}
    set line [string trimright [string range $data $offset [expr {$end - 1}]] \r]
    set offset [expr {$end + 1}]
    if {[regexp {^(Binary|Values):\s*$} $line -> format]} break
    if {$line eq "Variables:"} {
      if {![dict exists $header variables]} {
        error "raw file $path: variables listed before their count"
      }
      for {set index 0} {$index < [dict get $header variables]} {incr index} {
        set end [string first \n $data $offset]
        if {$end < 0} {error "raw file $path: variable list ends early"}
        set entry [string trim [string range $data $offset [expr {$end - 1}]]]
        set offset [expr {$end + 1}]
        if {![regexp {^(\d+)\s+(\S+)\s+\S+} $entry -> number name] || $number != $index} {
          error "raw file $path: bad variable line '$entry'"
        }
        lappend names [string tolower $name]
      }
      continue
    }
    if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
      error "raw file $path: unreadable header line '$line'"
    }
    switch -- $key {
      Flags {dict set header flags $value}
      "No. Variables" {
        if {![string is integer -strict $value] || $value < 1} {
          error "raw file $path: bad variable count '$value'"
        }
        dict set header variables $value
      }
      "No. Points" {
        if {![string is integer -strict $value] || $value < 1} {
          error "raw file $path: bad point count '$value'"
        }
        dict set header points $value
      }
    }
  }

  foreach key {flags variables points} {
    if {![dict exists $header $key]} {error "raw file $path: no $key in the header"}
  }
  if {[llength $names] != [dict get $header variables]} {
    error "raw file $path: variable list missing"
  }
  if {[lsearch -exact [dict get $header flags] real] < 0} {
    error "raw file $path: only real plots are read (flags '[dict get $header flags]')"
  }
  set count [dict get $header variables]
  set points [dict get $header points]

  if {$format eq "Binary"} {
    set values [rawfile::binary_values $path $data $offset $count $points]
  } else {
    set values [rawfile::ascii_values $path $data $offset $count $points]
  }

  set result [dict create names $names]
  for {set index 0} {$index < $count} {incr index} {
    dict set result vectors [lindex $names $index] [lindex $values $index]
  }
  return $result
}

proc rawfile::binary_values {path data offset count points} {
  set size [expr {$count * $points * 8}]
  set remaining [expr {[string length $data] - $offset}]
  if {$remaining < $size} {
    error "raw file $path: truncated, [expr {$remaining / 8}] of [expr {$count * $points}] values"
  }
  if {$remaining > $size && [string range $data [expr {$offset + $size}] [expr {$offset + $size + 5}]] ne "Title:"} {
    error "raw file $path: [expr {$remaining - $size}] bytes after the data"
  }
  binary scan $data @${offset}q[expr {$count * $points}] flat
  set columns [lrepeat $count {}]
  set index 0
  foreach value $flat {
    if {[regexp -nocase {nan|inf} $value]} {
      error "raw file $path: value $index is not a number"
    }
    lset columns [expr {$index % $count}] end+1 $value
    incr index
  }
  return $columns
}

proc rawfile::ascii_values {path data offset count points} {
  set tokens [regexp -all -inline {\S+} [string range $data $offset end]]
  set columns [lrepeat $count {}]
  set position 0
  for {set point 0} {$point < $points} {incr point} {
    set number [lindex $tokens $position]
    if {$number eq ""} {error "raw file $path: truncated at point $point"}
    if {$number != $point} {error "raw file $path: point $point numbered '$number'"}
    incr position
    for {set index 0} {$index < $count} {incr index} {
      set value [lindex $tokens $position]
      if {$value eq ""} {error "raw file $path: truncated at point $point"}
      if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "raw file $path: '$value' at point $point is not a number"
      }
      lset columns $index end+1 $value
      incr position
    }
  }
  if {$position < [llength $tokens] && [lindex $tokens $position] ne "Title:"} {
    error "raw file $path: data after the last point"
  }
  return $columns
}

# values of one vector, by its name as ngspice writes it (case ignored)
proc rawfile::vector {raw name} {
  set name [string tolower $name]
  if {![dict exists $raw vectors $name]} {
    error "raw file has no vector $name (has [dict get $raw names])"
  }
  return [dict get $raw vectors $name]
}

# point by point difference of two vectors
proc rawfile::difference {raw plus minus} {
  set result {}
  foreach a [rawfile::vector $raw $plus] b [rawfile::vector $raw $minus] {
    lappend result [expr {$a - $b}]
  }
  return $result
}
