package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set ::env(SIGNOFF_VDDD) 1.2
set script [file join $root tcl model.tcl]

# Parameters of the synthetic integrator; gain_zero is the chord between
# the levels at -0.6 and 0.6 V, which is what five static points can show.
# After the slewing a fast exponential (fast_time_constant) carries the
# share of the linear range that the tail does not.
set known {
  gain_minus_1v2 2500.0 gain_minus_0v6 5000.0 gain_plus_0v6 4500.0 gain_plus_1v2 2000.0
  gain_error -400e-6 large_step_gain_error -100e-6 input_offset 30e-6 hold_shift 50e-6
  tail_amplitude 0.4 tail_time_constant 0.6e-9 fast_time_constant 0.06e-9
  slew_rate_up 100e6 slew_rate_down 150e6 common_mode_error -5e-3 parasitic_capacitance 0.3e-12
}
dict set known gain_zero [expr {1.2 / (0.6 / 4500.0 + 0.6 / 5000.0)}]

proc gain_curve {parameters level} {
  set points [lmap name {gain_minus_1v2 gain_minus_0v6 gain_zero gain_plus_0v6 gain_plus_1v2} {
    dict get $parameters $name
  }]
  set position [expr {max(0.0, min(4.0, $level / 0.6 + 2.0))}]
  set index [expr {min(int($position), 3)}]
  set low [lindex $points $index]
  return [expr {$low + ([lindex $points $index+1] - $low) * ($position - $index)}]
}

# The model's equations as the transistors would show them: phase 2 slews
# at the polarity's rate down to slew rate times tau, then settles on the
# fast exponential and the tail, and the virtual ground sits at
# -Vos + v/A(v). Inputs of 0.6 V and more see the large step's gain error.
# Cycles are {phase-2 width, differential input} as in the schedule; the
# first release cycles are in reset. scale multiplies every output.
# A clock high from start to stop with 0.2 ns edges, whose half level
# falls exactly on start and stop however the record samples them
proc clock_level {time start stop} {
  set rising [expr {($time - $start) / 0.2e-9 + 0.5}]
  set falling [expr {($stop - $time) / 0.2e-9 + 0.5}]
  expr {1.2 * max(0.0, min(1.0, $rising, $falling))}
}

# share of the linear range left after the slewing
proc settling {parameters time} {
  dict with parameters {}
  expr {(1.0 - $tail_amplitude) * exp(-$time / $fast_time_constant) + $tail_amplitude * exp(-$time / $tail_time_constant)}
}

proc integrator_record {path cycle_list parameters {step 0.1e-9} {release 5} {scale 1.0}} {
  dict with parameters {}
  set cs 1e-12
  set ci 2e-12
  set start 22.5e-9
  set plan {}
  set held 0.0
  set index 0
  foreach cycle $cycle_list {
    lassign $cycle width input
    set rise [expr {$start + 50e-9}]
    set fall [expr {$rise + $width}]
    if {$index < $release} {
      lappend plan [list $start $rise $fall $input 0.0 0.0 0.0 0.0]
    } else {
      set gain [gain_curve $parameters $held]
      set loading [expr {1.0 / ($gain * $ci)}]
      set alpha [expr {(1.0 + ($ci + $parasitic_capacitance) * $loading) / (1.0 + ($ci + $cs + $parasitic_capacitance) * $loading)}]
      set error_now [expr {abs($input) < 0.6 ? $gain_error : $large_step_gain_error}]
      set g [expr {$cs / $ci * (1.0 + $error_now) / (1.0 + ($ci + $cs + $parasitic_capacitance) * $loading)}]
      set target [expr {$alpha * $held + $g * ($input + $input_offset)}]
      set error [expr {$target - $held}]
      set rate [expr {$error >= 0 ? $slew_rate_up : $slew_rate_down}]
      set linear [expr {$rate * $tail_time_constant}]
      set slewing [expr {max(0.0, (abs($error) - $linear) / $rate)}]
      lappend plan [list $start $rise $fall $input $held $target $rate $slewing]
      set end [expr {$target - min(abs($error), $linear) * ($error >= 0 ? 1 : -1) * [settling $parameters [expr {$width - $slewing}]]}]
      set held [expr {(1.0 + $hold_shift) * $target + ($end - $target) * $cs / ($ci + $cs + $parasitic_capacitance)}]
    }
    set start [expr {$fall + 2.5e-9}]
    incr index
  }

  set times [time_axis [expr {$start + 20e-9}] $step]
  foreach name {phi1 phi2 inp inn outp outn vg} {set $name {}}
  set entry 0
  set output 0.0
  foreach time $times {
    while {$entry + 1 < [llength $plan] && $time >= [lindex $plan $entry+1 0]} {incr entry}
    lassign [lindex $plan $entry] begin rise fall input held target rate slewing
    set after [lindex $plan $entry+1]
    lappend phi1 [clock_level $time $begin [expr {$begin + 47.5e-9}]]
    lappend phi2 [clock_level $time $rise $fall]
    set level $input
    if {$after ne "" && $time >= [lindex $after 0] - 25e-9} {set level [lindex $after 3]}
    lappend inp [expr {1.5 + $level / 2.0}]
    lappend inn [expr {1.5 - $level / 2.0}]
    if {$time < $rise} {
      set output $held
    } elseif {$time < $fall} {
      set error [expr {$target - $held}]
      set sign [expr {$error >= 0 ? 1 : -1}]
      set linear [expr {min(abs($error), $rate * $tail_time_constant)}]
      set moving [expr {$time - $rise}]
      if {$moving < $slewing} {
        set output [expr {$held + $sign * $rate * $moving}]
      } else {
        set output [expr {$target - $sign * $linear * [settling $parameters [expr {$moving - $slewing}]]}]
      }
    } elseif {$after ne ""} {
      set output [lindex $after 4]
    }
    set out [expr {$scale * $output}]
    lappend outp [expr {1.5 + $common_mode_error + $out / 2.0}]
    lappend outn [expr {1.5 + $common_mode_error - $out / 2.0}]
    lappend vg [expr {-$input_offset + $out / [gain_curve $parameters $out]}]
  }
  write_raw $path {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_diff} \
    [list $times $phi1 $phi2 $inp $inn $outp $outn $vg]
}

# reset cycles and the parameter windows of the model bench
proc parameter_cycles {} {
  set result {}
  foreach level {1.2 -1.2 1.2 -1.2 1.2} {lappend result [list 47.5e-9 $level]}
  foreach {width level} {150 1.2 150 1.2 47.5 -1.2 150 -1.2 150 -1.2 150 -1.2 47.5 1.2 47.5 1.2 150 0.1 150 -0.1} {
    lappend result [list [expr {$width * 1e-9}] $level]
  }
  return $result
}

proc figures {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
  }
  return $result
}

proc near {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance}
}

integrator_record [scratch model_parameters.raw] [parameter_cycles] $known
set parameter_text [exec tclsh $script parameters [scratch model_parameters.raw]]

test model-1.1 {gain curve read back at each level, the sides kept apart} -body {
  set result [figures $parameter_text]
  lmap name {gain_minus_1v2 gain_minus_0v6 gain_zero gain_plus_0v6 gain_plus_1v2} {
    near [dict get $result $name] [dict get $::known $name] [expr {0.01 * [dict get $::known $name]}]
  }
} -result {1 1 1 1 1}

test model-1.2 {gain error net of 1/A and the input offset from the small pair, with their signs} -body {
  set result [figures $parameter_text]
  list [near [dict get $result gain_error_ppm] -400 20] [near [dict get $result large_step_gain_error_ppm] -100 20] \
    [near [dict get $result input_offset_uv] 30 2] [near [dict get $result large_step_offset_uv] 30 2] \
    [near [dict get $result static_offset_uv] 30 1]
} -result {1 1 1 1 1}

test model-1.5 {the output's move at the end of phase 2} -body {
  near [dict get [figures $parameter_text] hold_shift_ppm] 50 2
} -result 1

test model-1.3 {tail amplitude and time constant past a faster start, and the slew rate of each polarity} -body {
  set result [figures $parameter_text]
  list [near [dict get $result tail_amplitude] 0.4 0.02] [near [dict get $result tail_time_constant_ns] 0.6 0.012] \
    [near [dict get $result slew_rate_up_vus] 100 2] [near [dict get $result slew_rate_down_vus] 150 3] \
    [near [dict get $result common_mode_error_mv] -5 0.01]
} -result {1 1 1 1 1}

test model-1.4 {an amplifier with half the gain reads half} -body {
  set half $::known
  foreach name {gain_minus_1v2 gain_minus_0v6 gain_zero gain_plus_0v6 gain_plus_1v2} {
    dict set half $name [expr {[dict get $::known $name] / 2.0}]
  }
  integrator_record [scratch model_half.raw] [parameter_cycles] $half
  set result [figures [exec tclsh $script parameters [scratch model_half.raw]]]
  list [near [dict get $result gain_plus_1v2] 1000 10] [near [dict get $result gain_minus_0v6] 2500 25] \
    [near [dict get $result gain_error_ppm] -400 20]
} -result {1 1 1}

test model-2.1 {an inverted output gives no figure and exits 0} -body {
  integrator_record [scratch model_inverted.raw] [parameter_cycles] $::known 0.1e-9 5 -1.0
  set text [exec tclsh $script parameters [scratch model_inverted.raw]]
  list [regexp -line {^gain_zero = } $text] [string match "no figure for error_mv: *" $text]
} -result {0 1}

test model-2.2 {a flat output gives no figure and exits 0} -body {
  integrator_record [scratch model_flat.raw] [parameter_cycles] $::known 0.1e-9 5 0.0
  set text [exec tclsh $script parameters [scratch model_flat.raw]]
  string match "no figure for error_mv: two stretched windows end near 0.0 V*" $text
} -result 1

test model-2.3 {a step of twice the size gives no figure} -body {
  integrator_record [scratch model_double.raw] [parameter_cycles] $::known 0.1e-9 5 2.0
  set text [exec tclsh $script parameters [scratch model_double.raw]]
  string match "no figure for error_mv: *" $text
} -result 1

test model-3.1 {a missing record fails} -body {
  exec tclsh $script parameters [scratch no_such.raw]
} -returnCodes error -match glob -result {*does not exist*}

test model-3.2 {a truncated record fails} -body {
  set channel [open [scratch model_parameters.raw] rb]
  set data [read $channel]
  close $channel
  set channel [open [scratch model_truncated.raw] wb]
  puts -nonewline $channel [string range $data 0 end-1000]
  close $channel
  exec tclsh $script parameters [scratch model_truncated.raw]
} -returnCodes error -match glob -result {*truncated*}

test model-3.3 {a record without the virtual ground fails} -body {
  set times [time_axis 10e-9 1e-9]
  set flat [lrepeat [llength $times] 0.0]
  write_raw [scratch model_short.raw] {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn)} \
    [list $times $flat $flat $flat $flat $flat $flat]
  exec tclsh $script parameters [scratch model_short.raw]
} -returnCodes error -match glob -result {*has no vector vg_diff*}

# Comparison records: normal phase-2 windows of 47.5 ns on a 0.5 ns grid
# and one more phase 1, the transistor output at 10 mV times the window's
# index, the model's the same from each PHI2 fall on, plus the offsets
# given for some windows.
proc comparison_records {transistor_path model_path offsets {windows 101}} {
  set times [time_axis [expr {12.5e-9 + ($windows + 1) * 100e-9}] 0.5e-9]
  foreach name {phi1 phi2 inp inn outp outn vg model} {set $name {}}
  foreach time $times {
    set position [expr {$time - 22.5e-9}]
    set cycle [expr {int(floor($position / 100e-9))}]
    set inside [expr {$position - $cycle * 100e-9}]
    set running [expr {$position >= 0 && $cycle < $windows}]
    lappend phi1 [expr {$position >= 0 && $inside < 47.5e-9 ? 1.2 : 0.0}]
    lappend phi2 [expr {$running && $inside >= 50e-9 && $inside < 97.5e-9 ? 1.2 : 0.0}]
    set level [expr {0.01 * $cycle}]
    lappend outp [expr {1.5 + $level / 2.0}]
    lappend outn [expr {1.5 - $level / 2.0}]
    foreach name {inp inn} {lappend $name 1.5}
    lappend vg 0.0
    # the model shows window k's end value from that window's PHI2 fall on
    set shown [expr {$inside >= 97.5e-9 ? $cycle : $cycle - 1}]
    set value [expr {0.01 * $shown}]
    if {[dict exists $offsets $shown]} {set value [expr {$value + [dict get $offsets $shown]}]}
    lappend model $value
  }
  write_raw $transistor_path {time v(phi1) v(phi2) v(inp) v(inn) v(outp) v(outn) vg_diff} \
    [list $times $phi1 $phi2 $inp $inn $outp $outn $vg]
  write_raw $model_path {time v(phi1_src) v(phi2_src) v(v_model)} [list $times $phi1 $phi2 $model]
}

test model-4.1 {worst difference, its cycle and level, the larger of two in either order} -body {
  set result {}
  foreach offsets {{20 0.3e-3 70 -0.7e-3} {20 -0.7e-3 70 0.3e-3}} {
    comparison_records [scratch compare.raw] [scratch compare_model.raw] $offsets
    set figures [figures [exec tclsh $script compare [scratch compare.raw] [scratch compare_model.raw]]]
    lappend result [dict get $figures error_mv] [dict get $figures error_cycle] [dict get $figures error_level_v]
  }
  set result
} -result {0.7000 70 0.7000 0.7000 20 0.2000}

test model-4.2 {the window before the last 100 is not compared} -body {
  comparison_records [scratch compare.raw] [scratch compare_model.raw] {0 5e-3 50 0.1e-3}
  dict get [figures [exec tclsh $script compare [scratch compare.raw] [scratch compare_model.raw]]] error_mv
} -result 0.1000

test model-4.3 {a model record with other windows than the transistors' fails} -body {
  comparison_records [scratch compare.raw] [scratch compare_model.raw] {} 101
  comparison_records [scratch compare_other.raw] [scratch compare_model_short.raw] {} 100
  exec tclsh $script compare [scratch compare.raw] [scratch compare_model_short.raw]
} -returnCodes error -match glob -result {*phase-2 windows*}

test model-4.4 {fewer than 100 windows fail} -body {
  comparison_records [scratch compare.raw] [scratch compare_model.raw] {} 60
  exec tclsh $script compare [scratch compare.raw] [scratch compare_model.raw]
} -returnCodes error -match glob -result {*fewer than 100*}

# The model alone through d_cosim: three reset cycles, then an input
# of 20 mV from the middle of the phase 2 of cycle 6, back to 0 in the
# middle of that of cycle 16, then ten cycles more. An ideal amplifier
# leaves 0.5 Vin a cycle.
source [file join $root tcl cosim.tcl]
set ideal {
  gain_minus_1v2 1e9 gain_minus_0v6 1e9 gain_zero 1e9 gain_plus_0v6 1e9 gain_plus_1v2 1e9
  gain_error 0 input_offset 0 hold_shift 0 tail_amplitude 1 tail_time_constant 1e-12 slew_rate_up 1e12 slew_rate_down 1e12
}

proc dwell_schedule {path} {
  set phi1 {0 0}
  set phi2 {0 0}
  set input {0 0}
  set reset {0 0 10e-9 1.2}
  for {set cycle 0} {$cycle < 27} {incr cycle} {
    set start [expr {22.5e-9 + $cycle * 100e-9}]
    foreach {name from to} {phi1 0 47.5e-9 phi2 50e-9 97.5e-9} {
      lappend $name [expr {$start + $from}] 0 [expr {$start + $from + 0.2e-9}] 1.2 \
        [expr {$start + $to}] 1.2 [expr {$start + $to + 0.2e-9}] 0
    }
    if {$cycle == 3} {lappend reset [expr {$start + 5e-9}] 1.2 [expr {$start + 5.2e-9}] 0}
  }
  foreach {time level} {697.5e-9 0.02 1697.5e-9 0} {
    lappend input $time [expr {0.02 - $level}] [expr {$time + 0.2e-9}] $level
  }
  set inp {}
  set inn {}
  foreach {time level} $input {
    lappend inp $time [expr {1.5 + $level / 2.0}]
    lappend inn $time [expr {1.5 - $level / 2.0}]
  }
  set channel [open $path w]
  puts $channel "vphi1 phi1_src 0 pwl([join $phi1])"
  puts $channel "vphi2 phi2_src 0 pwl([join $phi2])"
  puts $channel "vinp inp_src 0 pwl([join $inp])"
  puts $channel "vinn inn_src 0 pwl([join $inn])"
  puts $channel "vrst rst_in_src 0 pwl([join $reset])"
  puts $channel ".tran 0.5n 2720n"
  close $channel
}

test model-5.1 {through d_cosim: an input step in phase 2 is taken a cycle later, and ten cycles of constant input integrate} -body {
  set folder [scratch cosim]
  file mkdir $folder
  dwell_schedule [file join $folder dwell.inc]
  set vvp [cosim::compile $folder $::ideal]
  cosim::run [cosim::deck [file join $folder dwell.sp] [file join $folder dwell.inc] $vvp 1.2]
  set raw [rawfile::read [file join $folder model.raw]]
  set times [rawfile::vector $raw time]
  set model [rawfile::vector $raw v(v_model)]
  set reads {}
  foreach {direction time} [settle::edges $times [rawfile::vector $raw v(phi1_src)] 0.6] {
    if {$direction eq "rise"} {
      set rise $time
    } else {
      lappend reads [format %.6f [settle::at $times $model [expr {($rise + $time) / 2.0}]]]
    }
  }
  lrange $reads 1 end
} -result [concat [lrepeat 7 0.000000] 0.010000 0.020000 0.030000 0.040000 0.050000 0.060000 \
  0.070000 0.080000 0.090000 [lrepeat 10 0.100000]]

test model-5.2 {a parameter that is not a number fails before the model is compiled} -body {
  cosim::compile [tcltest::temporaryDirectory] {gain_zero 5e3x}
} -returnCodes error -match glob -result {*not a number*}

# Cp from a netlist: the capacitors on vgp inside the ota and two thirds of
# the oxide capacitance of each device gated by vgp, 7.4256 nm of oxide for
# the hv nmos and 6.945 nm for the hv pmos
proc ota_netlist {name devices} {
  set path [scratch $name]
  set channel [open $path w]
  puts $channel ".subckt other a vgp b"
  puts $channel "XM9 a vgp b b sg13_hv_nmos w=100u l=10u"
  puts $channel ".ends"
  puts $channel ".subckt ota VDDA VSS vgp vgn outp outn"
  puts $channel [join $devices \n]
  puts $channel ".ends"
  close $channel
  return $path
}

test model-6.1 {Cp: wiring, an nmos and a pmos on vgp, the other subcircuit left out} -body {
  set netlist [ota_netlist parasitic.spice {
    "Cw1 VSS vgp 1e-14"
    "XM1 xn vgp bn VSS sg13_hv_nmos w=2u l=1u ng=2 m=1"
    "XM2 a vgp"
    "+ b VDDA sg13_hv_pmos w=3u l=1u"
    "XM3 vgp vgn outp VSS sg13_hv_nmos w=50u l=1u"
  }]
  dict get [figures [exec tclsh $script parasitic $netlist]] parasitic_capacitance_ff
} -result 26.14

test model-6.2 {Cp: a device on vgp that is no hv MOS fails} -body {
  exec tclsh $script parasitic [ota_netlist parasitic_lv.spice {"XM1 xn vgp bn VSS sg13_lv_nmos w=2u l=1u"}]
} -returnCodes error -match glob -result {*is no hv MOS*}

test model-6.3 {Cp: nothing on vgp fails, as does a missing netlist} -body {
  list [catch {exec tclsh $script parasitic [ota_netlist parasitic_none.spice {"Cw1 VSS outp 1e-14"}]} message] \
    [string match "*no device or capacitor on vgp*" $message] \
    [catch {exec tclsh $script parasitic [scratch no_such.spice]}]
} -result {1 1 1}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
