package provide settle 1.0

namespace eval settle {}

# A circuit that fails at its job raises this error code, so the bench
# scripts can print the reason and no figure and still exit 0. Every other
# error is a record that can't be read, and ends the script non-zero.
proc settle::fail {message} {
  throw {SETTLE CIRCUIT} $message
}

# linear interpolation of y at time
proc settle::at {times values time} {
  set count [llength $times]
  if {$count < 2 || $time < [lindex $times 0] || $time > [lindex $times end]} {
    error "time $time outside the record"
  }
  set low 0
  set high [expr {$count - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set y0 [lindex $values $low]
  set y1 [lindex $values $high]
  if {$t1 == $t0} {return $y1}
  return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
}

# crossings of level, as a list of {rise|fall time}
proc settle::edges {times values level} {
  set result {}
  set previous_time [lindex $times 0]
  set previous [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    if {($previous < $level) != ($value < $level)} {
      set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
      lappend result [expr {$value >= $level ? "rise" : "fall"}] $crossing
    }
    set previous_time $time
    set previous $value
  }
  return $result
}

# high pulses of a clock as {rise fall}, those over min_width only
proc settle::windows {times values level {min_width 0}} {
  set result {}
  set rise ""
  foreach {direction time} [settle::edges $times $values $level] {
    if {$direction eq "rise"} {
      set rise $time
    } elseif {$rise ne ""} {
      if {$time - $rise > $min_width} {lappend result [list $rise $time]}
      set rise ""
    }
  }
  return $result
}

# Settling of one step from edge to end, where the value at end is taken as
# settled. The step must match expected (sign included) within tolerance, so
# a dead, inverted or flat response gives no figure. A record that enters the
# band only in the second half of the window is still moving, so its end value
# can't stand for the settled one and it gives no figure either.
proc settle::step {times values edge end expected {band 1e-3} {tolerance 0.01}} {
  if {$expected == 0} {error "expected step is zero"}
  if {$end <= $edge} {error "window ends before it starts"}
  set initial [settle::at $times $values $edge]
  set final [settle::at $times $values $end]
  set step [expr {$final - $initial}]
  if {abs($step - $expected) > $tolerance * abs($expected)} {
    settle::fail [format "step %.4g V against %.4g V expected" $step $expected]
  }

  set limit [expr {$band * abs($step)}]
  set last ""
  set previous_time $edge
  set previous_error [expr {abs($initial - $final)}]
  foreach time $times value $values {
    if {$time <= $edge} continue
    if {$time > $end} break
    set error_now [expr {abs($value - $final)}]
    if {$previous_error > $limit && $error_now <= $limit} {
      set last [expr {$previous_time + ($previous_error - $limit) * ($time - $previous_time) / ($previous_error - $error_now)}]
    } elseif {$error_now > $limit} {
      set last ""
    }
    set previous_time $time
    set previous_error $error_now
  }
  if {$last eq ""} {settle::fail "record does not settle inside the band before the window ends"}
  if {$last - $edge > 0.5 * ($end - $edge)} {
    settle::fail "record does not settle inside the first half of the window"
  }

  return [dict create settle [expr {$last - $edge}] step $step initial $initial final $final \
    tau [settle::tail_tau $times $values $edge $end $final $step]]
}

# the settling tail as {time ln|error| ...}, between 2% and 0.02% of the
# step after the last excursion above 2%
proc settle::tail_points {times values edge end final step} {
  set upper [expr {0.02 * abs($step)}]
  set lower [expr {2e-4 * abs($step)}]
  set points {}
  foreach time $times value $values {
    if {$time <= $edge || $time > $end} continue
    set error_now [expr {abs($value - $final)}]
    if {$error_now > $upper} {
      set points {}
    } elseif {$error_now > $lower} {
      lappend points $time [expr {log($error_now)}]
    }
  }
  return $points
}

# Time constant of the settling tail, fitted to its ln|error|. Empty when
# the tail has too few points for a fit.
proc settle::tail_tau {times values edge end final step} {
  set points [settle::tail_points $times $values $edge $end $final $step]
  if {[llength $points] < 6} {return ""}
  lassign [settle::line_fit $points] slope
  if {$slope eq "" || $slope >= 0} {return ""}
  return [expr {-1.0 / $slope}]
}

# least-squares line through {x y ...}: {slope intercept}, or empty when
# every x is the same
proc settle::line_fit {points} {
  set count [expr {[llength $points] / 2}]
  set sum_x 0.0
  set sum_y 0.0
  foreach {x y} $points {
    set sum_x [expr {$sum_x + $x}]
    set sum_y [expr {$sum_y + $y}]
  }
  set mean_x [expr {$sum_x / $count}]
  set mean_y [expr {$sum_y / $count}]
  set covariance 0.0
  set variance 0.0
  foreach {x y} $points {
    set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
    set variance [expr {$variance + ($x - $mean_x) ** 2}]
  }
  if {$variance == 0} {return ""}
  set slope [expr {$covariance / $variance}]
  return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Slope between 20% and 80% of the step from edge to end, in V/s, with the
# sign of the step. A step under min_step is no edge.
proc settle::slope {times values edge end {min_step 0.01}} {
  set initial [settle::at $times $values $edge]
  set final [settle::at $times $values $end]
  set step [expr {$final - $initial}]
  if {abs($step) < $min_step} {settle::fail [format "no edge: step %.3g V" $step]}
  set crossings {}
  foreach fraction {0.2 0.8} {
    set level [expr {$initial + $fraction * $step}]
    set found ""
    foreach {direction time} [settle::edges $times $values $level] {
      if {$time > $edge && $time < $end} {
        set found $time
        break
      }
    }
    if {$found eq ""} {settle::fail "no crossing of [expr {$fraction * 100}]% of the step"}
    lappend crossings $found
  }
  lassign $crossings t20 t80
  if {$t80 <= $t20} {settle::fail "80% crossed before 20%"}
  return [expr {0.6 * $step / ($t80 - $t20)}]
}

proc settle::worst_max {values} {
  if {[llength $values] == 0} {error "no values"}
  return [tcl::mathfunc::max {*}$values]
}

proc settle::worst_min {values} {
  if {[llength $values] == 0} {error "no values"}
  return [tcl::mathfunc::min {*}$values]
}

# lowest value between two times
proc settle::lowest {times values from to} {
  set result [settle::at $times $values $from]
  foreach time $times value $values {
    if {$time > $from && $time < $to && $value < $result} {set result $value}
  }
  return $result
}

# Input-referred offset and gain of the integrator from one up and one
# down step, each {sampled input, output step}. With step = gain (vin +
# offset) for both, gain = (up - down) / (vin_up - vin_down) and offset =
# up / gain - vin_up. Returns {offset gain}.
proc settle::offset {up down} {
  lassign $up vin_up step_up
  lassign $down vin_down step_down
  foreach value [list $vin_up $step_up $vin_down $step_down] {
    if {![string is double -strict $value]} {error "step value '$value' is no number"}
  }
  if {$vin_up <= 0 || $vin_down >= 0} {
    error [format "inputs of %.4g and %.4g V are no up and down pair" $vin_up $vin_down]
  }
  if {$step_up <= 0 || $step_down >= 0} {
    settle::fail [format "steps of %.4g and %.4g V do not follow the input" $step_up $step_down]
  }
  set gain [expr {($step_up - $step_down) / ($vin_up - $vin_down)}]
  list [expr {$step_up / $gain - $vin_up}] $gain
}
