set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here settle.tcl]
source [file join $here cosim.tcl]

namespace eval model {
  variable sampling_capacitance 1.0e-12
  variable integrating_capacitance 2.0e-12
  variable compared_cycles 100

  # Typical oxide thickness toxo of each hv device's PSP card in the kit's
  # ngspice/models/sg13g2_moshv_parm.lib, with epsroxo = 3.9 there. The
  # corner files scale it by 0.96 to 1.04, which Cp, acting only through
  # 1/A, can leave out.
  variable oxide_thickness {sg13_hv_nmos 7.4256e-9 sg13_hv_pmos 6.945e-9}
  variable oxide_permittivity [expr {3.9 * 8.8541878e-12}]
}

# the PHI1 falls
proc model::falls {times values half} {
  set result {}
  foreach {direction time} [settle::edges $times $values $half] {
    if {$direction eq "fall"} {lappend result $time}
  }
  return $result
}

# the last PHI1 fall before time: the input sampled for the next phase 2
proc model::sampled_before {phi1_falls time} {
  set result ""
  foreach fall $phi1_falls {
    if {$fall < $time} {set result $fall}
  }
  if {$result eq ""} {settle::fail "no phase 1 ends before the phase 2 at $time"}
  return $result
}

# Tail of a settled step, fitted in the window of settle::tail_tau (2% to
# 0.02% of the step after the last excursion): its time constant and its
# |error| extrapolated back to the edge.
proc model::tail {times values edge end final step} {
  set tau [settle::tail_tau $times $values $edge $end $final $step]
  if {$tau eq ""} {settle::fail "settling tail too short for a time constant fit"}
  set points {}
  foreach {time y} [settle::tail_points $times $values $edge $end $final $step] {
    lappend points [expr {$y + ($time - $edge) / $tau}]
  }
  return [list $tau [expr {exp([tcl::mathop::+ {*}$points] / [llength $points])}]]
}

# A(v) at v: the chord gains of the model's five points
proc model::gain_at {parameters level} {
  set points [lmap name {gain_minus_1v2 gain_minus_0v6 gain_zero gain_plus_0v6 gain_plus_1v2} {
    dict get $parameters $name
  }]
  set position [expr {$level / 0.6 + 2.0}]
  if {$position <= 0} {return [lindex $points 0]}
  if {$position >= 4} {return [lindex $points 4]}
  set index [expr {min(int($position), 3)}]
  set low [lindex $points $index]
  return [expr {$low + ([lindex $points $index+1] - $low) * ($position - $index)}]
}

# loading of the charge transfer by the finite gain, 1 + (Ci + Cs + Cp)/(A Ci)
proc model::loading {parameters gain} {
  variable sampling_capacitance
  variable integrating_capacitance
  set total [expr {$integrating_capacitance + $sampling_capacitance + [dict get $parameters parasitic_capacitance]}]
  return [expr {1.0 + $total / ($gain * $integrating_capacitance)}]
}

proc model::alpha {parameters gain} {
  variable integrating_capacitance
  set own [expr {$integrating_capacitance + [dict get $parameters parasitic_capacitance]}]
  return [expr {(1.0 + $own / ($gain * $integrating_capacitance)) / [model::loading $parameters $gain]}]
}

# Cp from the netlist: every capacitor on vgp inside the OTA and the gate
# of each device gated by vgp, at two thirds of its oxide capacitance as
# in saturation. It acts only through 1/A.
proc model::parasitic {netlist} {
  variable oxide_thickness
  variable oxide_permittivity
  set channel [open $netlist]
  set text [read $channel]
  close $channel
  set inside 0
  set total 0.0
  set found 0
  foreach line [split [string map {"\n+" " "} $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
      set inside [expr {[lindex $words 1] eq "ota"}]
      continue
    }
    if {$first eq ".ends"} {set inside 0}
    if {!$inside} continue
    if {[string match c* $first] && "vgp" in [lrange $words 1 2]} {
      set value [lindex $words 3]
      if {![string is double -strict $value]} {error "capacitor '$line' has no plain value"}
      set total [expr {$total + $value}]
      incr found
    } elseif {[string match x* $first] && [lindex $words 2] eq "vgp"} {
      set device [lindex $words 5]
      if {![dict exists $oxide_thickness $device]} {error "device '$line' on vgp is no hv MOS"}
      set w ""
      set l ""
      foreach word $words {
        regexp {^w=([0-9.e+-]+)u$} $word -> w
        regexp {^l=([0-9.e+-]+)u$} $word -> l
      }
      if {$w eq "" || $l eq ""} {error "device '$line' on vgp has no w and l in um"}
      set oxide [expr {$oxide_permittivity / [dict get $oxide_thickness $device]}]
      set total [expr {$total + 2.0 / 3.0 * $oxide * $w * $l * 1e-12}]
      incr found
    }
  }
  if {$found == 0} {error "no device or capacitor on vgp in the ota of $netlist"}
  return $total
}

# The parameters of the model from the stretched windows of a transistor
# record, as a dict of the model's parameter names, and a dict of the
# figures they came from. Windows after a 1.2 V input end at the gain
# levels, and the first of each sign is the step for the settling; the
# first pair after a smaller input gives the gain error and the offset at
# the ramp's own input.
proc model::parameters {path half parasitic} {
  variable sampling_capacitance
  variable integrating_capacitance
  set raw [rawfile::read $path]
  set times [rawfile::vector $raw time]
  set out [rawfile::difference $raw v(outp) v(outn)]
  set in [rawfile::difference $raw v(inp) v(inn)]
  set outp [rawfile::vector $raw v(outp)]
  set outn [rawfile::vector $raw v(outn)]
  set vg [rawfile::vector $raw vg_diff]
  set phi1_falls [model::falls $times [rawfile::vector $raw v(phi1)] $half]
  set windows [settle::windows $times [rawfile::vector $raw v(phi2)] $half]

  # output, virtual ground and common mode 1 ns before each stretched window
  # ends, and the output 1 ns before the phase 1 ends on either side
  set levels [dict create]
  set steps [dict create]
  set common {}
  set shifts {}
  foreach window $windows {
    lassign $window rise fall
    if {$fall - $rise < 100e-9} continue
    set at [expr {$fall - 1e-9}]
    set vod [settle::at $times $out $at]
    set sampled [model::sampled_before $phi1_falls $rise]
    set input [settle::at $times $in [expr {$sampled - 1e-9}]]
    set initial [settle::at $times $out [expr {$sampled - 1e-9}]]
    set name [expr {$input > 0 ? "up" : "down"}]
    if {abs($input) < 0.6} {
      if {![dict exists $steps small_$name]} {dict set steps small_$name [list $rise $at $input $initial]}
      continue
    }
    if {![dict exists $steps $name]} {dict set steps $name [list $rise $at $input $initial]}

    set nominal [expr {round($vod / 0.6) * 6}]
    if {abs($vod - $nominal / 10.0) > 0.06} {
      settle::fail [format "output at %.4f V, not near a 0.6 V level" $vod]
    }
    if {[dict exists $levels $nominal]} {settle::fail "two stretched windows end near [expr {$nominal / 10.0}] V"}
    dict set levels $nominal [list $vod [settle::at $times $vg $at]]
    lappend common [expr {([settle::at $times $outp $at] + [settle::at $times $outn $at]) / 2.0}]

    # the output's move from here to the end of the next phase 1
    set after [lindex $phi1_falls [lsearch -bisect -real $phi1_falls $fall]+1]
    if {$after ne "" && abs($vod) > 0.3} {
      lappend shifts [expr {([settle::at $times $out [expr {$after - 1e-9}]] - $vod) / $vod}]
    }
  }
  foreach nominal {-12 -6 0 6 12} {
    if {![dict exists $levels $nominal]} {
      settle::fail "no stretched window ends near [expr {$nominal / 10.0}] V"
    }
  }
  foreach name {up down small_up small_down} {
    if {![dict exists $steps $name]} {error "no [string map {_ " "} $name] step in a stretched window"}
  }
  if {[llength $shifts] == 0} {error "no phase 1 after a stretched window at a level"}

  # chord gains from the zero level, the incremental one at zero
  lassign [dict get $levels 0] vod_zero vg_zero
  set parameters [dict create parasitic_capacitance $parasitic]
  foreach nominal {-12 -6 6 12} name {gain_minus_1v2 gain_minus_0v6 gain_plus_0v6 gain_plus_1v2} {
    lassign [dict get $levels $nominal] vod vg_level
    if {$vg_level == $vg_zero} {settle::fail "virtual ground did not move between 0 and [expr {$nominal / 10.0}] V"}
    dict set parameters $name [expr {($vod - $vod_zero) / ($vg_level - $vg_zero)}]
  }
  lassign [dict get $levels -6] vod_low vg_low
  lassign [dict get $levels 6] vod_high vg_high
  if {$vg_high == $vg_low} {settle::fail "virtual ground did not move between -0.6 and 0.6 V"}
  dict set parameters gain_zero [expr {($vod_high - $vod_low) / ($vg_high - $vg_low)}]
  dict for {name gain} $parameters {
    if {[string match gain_* $name] && $gain <= 0} {
      settle::fail [format "%s is %.4g: the output moves against the virtual ground" $name $gain]
    }
  }

  # the static offset: the differential virtual ground at zero output, with
  # its sign as the charge it adds to the input
  set figures [dict create static_offset [expr {-$vg_zero + $vod_zero / [dict get $parameters gain_zero]}]]
  dict set parameters hold_shift [expr {[tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
  dict set parameters common_mode_error [expr {[tcl::mathop::+ {*}$common] / [llength $common] - 1.5}]

  # each step: settled size, transfer net of 1/A and, for the large ones,
  # slope and tail
  set ratio [expr {$sampling_capacitance / $integrating_capacitance}]
  foreach name {up down small_up small_down} {
    lassign [dict get $steps $name] rise end input initial
    set result [settle::step $times $out $rise $end [expr {$ratio * $input}]]
    set final [dict get $result final]
    set gain [model::gain_at $parameters $initial]
    set moved [expr {$final - [model::alpha $parameters $gain] * $initial}]
    dict set figures transfer_$name [list [expr {$moved * [model::loading $parameters $gain]}] $input]
    if {[string match small_* $name]} continue

    set step [dict get $result step]
    set slope [expr {abs([settle::slope $times $out $rise $end])}]
    foreach side {outp outn} {
      dict set figures slope_${side}_${name}_vus [expr {[settle::slope $times [set $side] $rise $end] * 1e-6}]
    }
    lassign [model::tail $times $out $rise $end $final $step] tau at_edge

    # The tail's amplitude where the linear settling starts, after any
    # slewing, relative to the linear range SR tau. It is under 1 when the
    # start of a step settles faster than its tail.
    set linear [expr {min(abs($step), $slope * $tau)}]
    set slewing [expr {(abs($step) - $linear) / $slope}]
    dict set figures amplitude_$name [expr {$at_edge * exp(-$slewing / $tau) / $linear}]
    dict set figures tau_$name $tau
    dict set figures slope_$name $slope
  }

  # Gain error from the difference of a pair and the charge a cycle from
  # its sum, so neither leaks into the other; the small pair sets both.
  foreach pair {{} small_} {
    lassign [dict get $figures transfer_${pair}up] g_up input_up
    lassign [dict get $figures transfer_${pair}down] g_down input_down
    set gain_net [expr {($g_up - $g_down) / ($input_up - $input_down)}]
    dict set figures ${pair}gain_error [expr {$gain_net / $ratio - 1.0}]
    dict set figures ${pair}offset [expr {($g_up + $g_down) / (2 * $gain_net) - ($input_up + $input_down) / 2.0}]
  }
  dict set parameters gain_error [dict get $figures small_gain_error]
  dict set parameters input_offset [dict get $figures small_offset]

  dict set parameters tail_amplitude [expr {([dict get $figures amplitude_up] + [dict get $figures amplitude_down]) / 2.0}]
  dict set parameters tail_time_constant [expr {([dict get $figures tau_up] + [dict get $figures tau_down]) / 2.0}]
  dict set parameters slew_rate_up [dict get $figures slope_up]
  dict set parameters slew_rate_down [dict get $figures slope_down]
  return [list $parameters $figures]
}

proc model::print_parameters {parameters figures} {
  foreach name {gain_minus_1v2 gain_minus_0v6 gain_zero gain_plus_0v6 gain_plus_1v2} {
    puts [format "%s = %.1f" $name [dict get $parameters $name]]
  }
  puts [format "gain_error_ppm = %.1f" [expr {[dict get $parameters gain_error] * 1e6}]]
  puts [format "input_offset_uv = %.3f" [expr {[dict get $parameters input_offset] * 1e6}]]
  puts [format "hold_shift_ppm = %.2f" [expr {[dict get $parameters hold_shift] * 1e6}]]
  puts [format "parasitic_capacitance_ff = %.1f" [expr {[dict get $parameters parasitic_capacitance] * 1e15}]]
  puts [format "tail_amplitude = %.4f" [dict get $parameters tail_amplitude]]
  puts [format "tail_time_constant_ns = %.3f" [expr {[dict get $parameters tail_time_constant] * 1e9}]]
  puts [format "slew_rate_up_vus = %.1f" [expr {[dict get $parameters slew_rate_up] * 1e-6}]]
  puts [format "slew_rate_down_vus = %.1f" [expr {[dict get $parameters slew_rate_down] * 1e-6}]]
  puts [format "common_mode_error_mv = %.3f" [expr {[dict get $parameters common_mode_error] * 1e3}]]

  # where they came from, and the large steps' view of the same errors
  puts [format "large_step_gain_error_ppm = %.1f" [expr {[dict get $figures gain_error] * 1e6}]]
  puts [format "large_step_offset_uv = %.3f" [expr {[dict get $figures offset] * 1e6}]]
  puts [format "static_offset_uv = %.3f" [expr {[dict get $figures static_offset] * 1e6}]]
  foreach name {up down} {
    puts [format "tail_amplitude_%s = %.4f" $name [dict get $figures amplitude_$name]]
    puts [format "tau_%s_ns = %.3f" $name [expr {[dict get $figures tau_$name] * 1e9}]]
  }
  foreach name {slope_outp_up_vus slope_outn_up_vus slope_outp_down_vus slope_outn_down_vus} {
    puts [format "%s = %.1f" $name [dict get $figures $name]]
  }
}

# Worst difference over the last compared_cycles phase-2 windows that have
# a phase 1 after them: the transistors 1 ns before PHI2 falls, the model in
# the middle of the next phase 1.
proc model::compare {transistor_path model_path half} {
  variable compared_cycles
  set raw [rawfile::read $transistor_path]
  set times [rawfile::vector $raw time]
  set out [rawfile::difference $raw v(outp) v(outn)]
  set windows [settle::windows $times [rawfile::vector $raw v(phi2)] $half]

  set model [rawfile::read $model_path]
  set model_times [rawfile::vector $model time]
  set model_out [rawfile::vector $model v(v_model)]
  set model_windows [settle::windows $model_times [rawfile::vector $model v(phi2_src)] $half]
  set phi1 [settle::edges $model_times [rawfile::vector $model v(phi1_src)] $half]

  if {[llength $windows] != [llength $model_windows]} {
    error "the transistor record has [llength $windows] phase-2 windows and the model's [llength $model_windows]"
  }

  # the model's read in the middle of the phase 1 after each window
  set reads {}
  foreach model_window $model_windows {
    set fall [lindex $model_window 1]
    set read ""
    foreach {direction time} $phi1 {
      if {$time <= $fall} continue
      if {$direction eq "rise"} {
        set start $time
      } elseif {[info exists start]} {
        set read [expr {($start + $time) / 2.0}]
        break
      }
    }
    unset -nocomplain start
    if {$read eq ""} break
    lappend reads $read
  }
  set first [expr {[llength $reads] - $compared_cycles}]
  if {$first < 0} {error "record has [llength $reads] phase-2 windows with a phase 1 after them, fewer than $compared_cycles"}

  set worst -1
  set cycle 0
  foreach window [lrange $windows $first [llength $reads]-1] read [lrange $reads $first end] {
    incr cycle
    lassign $window rise fall
    if {$fall - $rise > 100e-9} {error "a stretched window among the last $compared_cycles"}
    set transistor [settle::at $times $out [expr {$fall - 1e-9}]]
    set difference [expr {[settle::at $model_times $model_out $read] - $transistor}]
    if {abs($difference) > $worst} {
      set worst [expr {abs($difference)}]
      set worst_cycle $cycle
      set worst_level $transistor
      set worst_sign $difference
    }
    set last $difference
  }
  return [dict create error $worst cycle $worst_cycle level $worst_level signed $worst_sign last $last]
}

proc model::print_comparison {result} {
  puts [format "error_mv = %.4f" [expr {[dict get $result error] * 1e3}]]
  puts [format "error_cycle = %d" [dict get $result cycle]]
  puts [format "error_level_v = %.4f" [dict get $result level]]
  puts [format "error_signed_mv = %.4f" [expr {[dict get $result signed] * 1e3}]]
  puts [format "last_error_mv = %.4f" [expr {[dict get $result last] * 1e3}]]
}

proc model::environment {name} {
  global env
  if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
  return $env($name)
}

# the whole bench in SIGNOFF_DIR
proc model::bench {} {
  set root [file dirname $::here]
  set folder [model::environment SIGNOFF_DIR]

  # transistors
  set channel [open [file join $root benches model.sp]]
  set deck [read $channel]
  close $channel
  set deck [string map [list \$SIGNOFF_HEADER [model::environment SIGNOFF_HEADER] \
    \$SIGNOFF_NETLIST [model::environment SIGNOFF_NETLIST] \$ROOT $root] $deck]
  set transistors [file join $folder transistors]
  file mkdir $transistors
  set channel [open [file join $transistors model.sp] w]
  puts -nonewline $channel $deck
  close $channel
  cosim::run [file join $transistors model.sp]
  model::finish [file join $transistors model.raw] $folder
}

# parameters from a transistor record, then the same input through the model
proc model::finish {transistor_raw folder} {
  set root [file dirname $::here]
  set vddd [model::environment SIGNOFF_VDDD]
  set half [expr {$vddd / 2.0}]
  set parasitic [model::parasitic [model::environment SIGNOFF_NETLIST]]
  lassign [model::parameters $transistor_raw $half $parasitic] parameters figures
  model::print_parameters $parameters $figures

  set modelled [file join $folder model]
  file mkdir $modelled
  set vvp [cosim::compile $modelled $parameters]
  set deck [cosim::deck [file join $modelled model.sp] [file join $root build benches model.inc] $vvp $vddd]
  cosim::run $deck
  model::print_comparison [model::compare $transistor_raw [file join $modelled model.raw] $half]
}

set arguments $argv
try {
  switch -- [lindex $arguments 0] {
    "" {
      model::bench
    }
    finish {
      if {[llength $arguments] != 3} {error "usage: model.tcl finish RAWFILE FOLDER"}
      model::finish [lindex $arguments 1] [lindex $arguments 2]
    }
    parameters {
      if {[llength $arguments] != 2} {error "usage: model.tcl parameters RAWFILE"}
      lassign [model::parameters [lindex $arguments 1] [expr {[model::environment SIGNOFF_VDDD] / 2.0}] 0.3e-12] \
        parameters figures
      model::print_parameters $parameters $figures
    }
    parasitic {
      if {[llength $arguments] != 2} {error "usage: model.tcl parasitic NETLIST"}
      puts [format "parasitic_capacitance_ff = %.2f" [expr {[model::parasitic [lindex $arguments 1]] * 1e15}]]
    }
    compare {
      if {[llength $arguments] != 3} {error "usage: model.tcl compare RAWFILE MODEL_RAWFILE"}
      model::print_comparison [model::compare [lindex $arguments 1] [lindex $arguments 2] \
        [expr {[model::environment SIGNOFF_VDDD] / 2.0}]]
    }
    default {
      error "usage: model.tcl ?finish RAWFILE FOLDER | parameters RAWFILE | parasitic NETLIST | compare RAWFILE MODEL_RAWFILE?"
    }
  }
} trap {SETTLE CIRCUIT} {message} {
  # a circuit that fails at its job fails the row but not the bench
  puts "no figure for error_mv: $message"
} on error {message} {
  puts stderr "model.tcl: $message"
  exit 1
}
exit 0
