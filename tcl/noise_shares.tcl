# tclsh tcl/noise_shares.tcl DENSITIES TOTALS
# Each device group's part of the noise bench's held phase-2 noise, from the
# noise1 plot and the onoise_total of the noise2 plot of `.noise` with one
# point a summary. Shares are of the noise power.
set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]

namespace eval shares {
  variable frequencies {10e3 10khz 1e6 1mhz}
}

# Device totals among the onoise_ vectors. A generator's vector is its
# device's name, an underscore and the generator's name.
proc shares::devices {names} {
  set known [dict create]
  foreach name $names {dict set known $name 1}
  set result [dict create]
  foreach name $names {
    if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
    set generator 0
    set position [string length onoise_]
    while {[set position [string first _ $name [expr {$position + 1}]]] > 0} {
      if {[dict exists $known [string range $name 0 [expr {$position - 1}]]]} {
        set generator 1
        break
      }
    }
    if {!$generator} {dict set result [string range $name 7 end] 1}
  }
  return [dict keys $result]
}

# Group of a flattened instance, by the schematic's device name: the OTA's
# mirror pairs together, each CMFB switch or cap with its other half, each
# integrator switch over both halves and all its tgate units, bias
# devices alone, and the testbench's own parts apart.
proc shares::group {instance} {
  set parts [split $instance .]
  if {[string length [lindex $parts 0]] == 1 && [llength $parts] > 1} {
    set parts [lrange $parts 1 end]
  }
  if {[llength $parts] > 1} {set parts [lrange $parts 0 end-1]}
  set cell [lindex $parts 0]
  set device [string toupper [regsub {^x} [lindex $parts 1] ""]]
  if {[llength $parts] < 2} {return "testbench $cell"}
  switch -- $cell {
    xota {
      if {![regexp {^M(\d+)$} $device -> number]} {return "ota $device"}
      set first [expr {$number % 2 ? $number : $number - 1}]
      return "ota M$first/M[expr {$first + 1}]"
    }
    xcmfb {
      if {[regexp {^([SR]\d)} $device -> name] || [regexp {^(CCR|CC)[PN]$} $device -> name]} {
        return "cmfb $name"
      }
      return "cmfb $device"
    }
    xhalfp - xhalfn {
      return "integrator [regsub {_\d+$} $device ""]"
    }
    xbias {return "bias $device"}
    default {return "testbench $cell"}
  }
}

# index of the point at a frequency, which the sweep must hold
proc shares::point {frequencies target} {
  set index 0
  foreach frequency $frequencies {
    if {abs($frequency / $target - 1) < 1e-6} {return $index}
    incr index
  }
  error "no point at $target Hz in the sweep"
}

proc shares::add {name group power} {
  upvar 1 $name groups
  if {![dict exists $groups $group]} {dict set groups $group 0.0}
  dict set groups $group [expr {[dict get $groups $group] + $power}]
}

proc shares::check {what total sum} {
  if {$total <= 0} {error "$what: total of $total"}
  if {abs($sum / $total - 1) > 0.01} {
    error [format "%s: devices add up to %.4g against a total of %.4g" $what $sum $total]
  }
}

# Power integrated over a sweep, each segment as a power law between its
# two points (as ngspice integrates its totals). A device's own total in
# the noise2 plot is not used: for the kit's OSDI devices it does not match
# the integral of its density.
proc shares::integral {frequencies densities} {
  set sum 0.0
  for {set index 1} {$index < [llength $frequencies]} {incr index} {
    set low [lindex $frequencies $index-1]
    set high [lindex $frequencies $index]
    set first [expr {[lindex $densities $index-1] ** 2}]
    set second [expr {[lindex $densities $index] ** 2}]
    if {$first <= 0 || $second <= 0} {
      set sum [expr {$sum + ($first + $second) / 2 * ($high - $low)}]
      continue
    }
    set exponent [expr {log($second / $first) / log($high / $low)}]
    if {abs($exponent + 1) < 1e-9} {
      set sum [expr {$sum + $first * $low * log($high / $low)}]
    } else {
      set sum [expr {$sum + $first * $low / ($exponent + 1) * (($high / $low) ** ($exponent + 1) - 1)}]
    }
  }
  return $sum
}

# powers of each group and of the total at each spot frequency and over
# the sweep: a dict of column -> {total devices groups}
proc shares::measure {densities_path totals_path} {
  variable frequencies
  set densities [rawfile::read $densities_path]
  set totals [rawfile::read $totals_path]
  set sweep [rawfile::vector $densities frequency]
  set spectrum [rawfile::vector $densities onoise_spectrum]
  set devices [shares::devices [dict get $densities names]]
  if {[llength $devices] == 0} {error "$densities_path holds no device's noise"}
  set total [rawfile::vector $totals v(onoise_total)]
  if {[llength $total] != 1} {error "$totals_path has [llength $total] points"}

  set result [dict create]
  foreach {target column} $frequencies {
    set index [shares::point $sweep $target]
    set groups [dict create]
    set sum 0.0
    foreach device $devices {
      set power [expr {[lindex [rawfile::vector $densities onoise_$device] $index] ** 2}]
      shares::add groups [shares::group $device] $power
      set sum [expr {$sum + $power}]
    }
    set power [expr {[lindex $spectrum $index] ** 2}]
    shares::check "$column density" $power $sum
    dict set result $column [list $power $sum $groups]
  }

  set groups [dict create]
  set sum 0.0
  foreach device $devices {
    set power [shares::integral $sweep [rawfile::vector $densities onoise_$device]]
    shares::add groups [shares::group $device] $power
    set sum [expr {$sum + $power}]
  }
  set power [expr {[lindex $total 0] ** 2}]
  shares::check "integrated noise" $power $sum
  dict set result integrated [list $power $sum $groups]
  return $result
}

# one line of the table: the group's density at each spot frequency, its
# rms over the sweep and each as a share of its total
proc shares::row {label powers result} {
  set cells {}
  foreach column {10khz 1mhz integrated} scale {1e9 1e9 1e6} power $powers {
    set total [lindex [dict get $result $column] 0]
    lappend cells [format "%9.3g %7.2f" [expr {sqrt($power) * $scale}] [expr {100.0 * $power / $total}]]
  }
  puts [format "%-22s %s" $label [join $cells " "]]
}

# Prints the totals as figures, then the groups, largest rms share first.
# Groups under 0.1% in every column share one line.
proc shares::report {result} {
  foreach {column scale unit} {10khz 1e9 nv 1mhz 1e9 nv integrated 1e6 uv} {
    lassign [dict get $result $column] total sum
    set name [expr {$column eq "integrated" ? "held" : "density_$column"}]
    puts [format "%s_%s = %.4g" $name $unit [expr {sqrt($total) * $scale}]]
    puts [format "%s_devices_%s = %.4g" $name $unit [expr {sqrt($sum) * $scale}]]
  }
  puts [format "%-22s %18s %18s %18s" group "10 kHz nV/rtHz, %" "1 MHz nV/rtHz, %" "rms uV, %"]

  set order {}
  foreach {group power} [lindex [dict get $result integrated] 2] {lappend order [list $group $power]}
  set order [lsort -real -decreasing -index 1 [lsort -index 0 $order]]
  set rest {0.0 0.0 0.0}
  set rest_count 0
  foreach entry $order {
    set group [lindex $entry 0]
    set powers {}
    set shown 0
    foreach column {10khz 1mhz integrated} {
      lassign [dict get $result $column] total - groups
      set power [dict get $groups $group]
      lappend powers $power
      if {$power / $total >= 0.001} {set shown 1}
    }
    if {$shown} {
      shares::row $group $powers $result
    } else {
      incr rest_count
      set rest [lmap sum $rest power $powers {expr {$sum + $power}}]
    }
  }
  if {$rest_count > 0} {shares::row "$rest_count other groups" $rest $result}
}

if {[llength $argv] != 2} {
  puts stderr "usage: noise_shares.tcl DENSITIES TOTALS"
  exit 2
}
try {
  shares::report [shares::measure {*}$argv]
} on error {message} {
  puts stderr "noise_shares.tcl: $message"
  exit 1
}
