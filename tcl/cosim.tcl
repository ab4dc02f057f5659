package provide cosim 1.0

namespace eval cosim {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable bits 24
}

# Compiles the model and its d_cosim top into folder/model.vvp, with the
# parameters (a dict of model parameter names and values) as defparam lines.
proc cosim::compile {folder parameters} {
  variable root
  set folder [file normalize $folder]
  set lines {}
  dict for {name value} $parameters {
    if {![string is double -strict $value]} {error "parameter $name is not a number: '$value'"}
    lappend lines [format "defparam model.%s = %.12g;" $name $value]
  }
  set header [file join $folder model_parameters.svh]
  set channel [open $header w]
  puts $channel [join $lines \n]
  close $channel
  set output [file join $folder model.vvp]
  exec iverilog -g2012 -DMODEL_PARAMETERS="$header" -o $output \
    [file join $root model pop_slew_cosim.sv] [file join $root model pop_slew_model.sv]
  return $output
}

# Deck that drives the model with the pin waveforms of a schedule include
# (sources phi1_src, phi2_src, inp_src, inn_src and rst_in_src, and the
# transient) and writes the pins and the model's v to model.raw.
proc cosim::deck {path schedule vvp vddd {vcm 1.5}} {
  variable bits
  set schedule [file normalize $schedule]
  set half [expr {$vddd / 2.0}]
  set top [expr {$bits - 1}]
  set lines [list "model: the real-number integrator through d_cosim, written out by tcl/cosim.tcl"]
  lappend lines ".param vddd=$vddd vcm=$vcm" ".include $schedule" ""

  # input in uV as two's complement bits, rounded to the nearest
  lappend lines "* input code, offset by 2^$bits so that every bit comes out of floor()"
  lappend lines [format "bcode code 0 v = floor(1e6*(v(inp_src)-v(inn_src)) + %d + 0.5)" [expr {2 ** $bits}]]
  set input_bits {}
  for {set bit $top} {$bit >= 0} {incr bit -1} {
    lappend lines [format "bbit%d in%d 0 v = floor(v(code)/%d) - 2*floor(v(code)/%d)" \
      $bit $bit [expr {2 ** $bit}] [expr {2 ** ($bit + 1)}]]
    lappend input_bits in$bit
  }
  lappend lines ""

  # bridges and the model, every delay at 1 ps
  set digital_bits [lmap name $input_bits {string cat d $name}]
  lappend lines "aclocks \[phi1_src phi2_src rst_in_src\] \[dphi1 dphi2 drst\] logic_level"
  lappend lines "abits \[[join $input_bits]\] \[[join $digital_bits]\] bit_level"
  lappend lines ".model logic_level adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12"
  lappend lines ".model bit_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12"
  set output_bits {}
  for {set bit $top} {$bit >= 0} {incr bit -1} {lappend output_bits out$bit}
  lappend lines "amodel \[dphi1 dphi2 drst [join $digital_bits]\] \[[join $output_bits]\] integrator"
  lappend lines ".model integrator d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-12"
  set analog_bits [lmap name $output_bits {string cat a $name}]
  lappend lines "aout \[[join $output_bits]\] \[[join $analog_bits]\] bit_out"
  lappend lines ".model bit_out dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=1e-12 t_fall=1e-12"
  lappend lines ""

  # output in volts, the top bit negative
  set terms {}
  for {set bit [expr {$top - 1}]} {$bit >= 0} {incr bit -1} {lappend terms "v(aout$bit)*[expr {2 ** $bit}]"}
  lappend lines "bmodel v_model 0 v = 1e-6*([join $terms +] - v(aout$top)*[expr {2 ** $top}])"
  lappend lines "" ".control" "set num_threads=1" "run"
  lappend lines "write model.raw v(phi1_src) v(phi2_src) v(rst_in_src) v(inp_src) v(inn_src) v(v_model)" ".endc" ".end"

  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
  return $path
}

# Runs a deck in its own folder. ngspice's error lines fail the run, since
# a bridge or d_cosim that can't start may still leave a record behind.
proc cosim::run {deck} {
  set deck [file normalize $deck]
  set folder [file dirname $deck]
  set log [file join $folder [file rootname [file tail $deck]].log]
  set status [catch {exec sh -c "cd \"$folder\" && ngspice -b \"[file tail $deck]\" > \"$log\" 2>&1"} message]
  set channel [open $log]
  set text [read $channel]
  close $channel
  if {$status} {error "ngspice failed on $deck: $message"}
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match "*Icarus shim failed*" $line]} {
      error "ngspice on $deck: $line"
    }
  }
  return $log
}
