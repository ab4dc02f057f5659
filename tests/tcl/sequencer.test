package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tcl sequencer.tcl]

set script [file join $root tcl sequencer.tcl]

proc write_file {path text} {
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# a project root of small stand-in files for the runner: the self-checking
# bench prints body, the reset test prints reset_body on the RTL and on the
# netlist alike
proc fake_root {name body reset_body} {
  set folder [scratch $name]
  file delete -force $folder
  write_file [file join $folder rtl wake_seq.sv] "module wake_seq;\nendmodule\n"
  write_file [file join $folder build logic wake_seq.spice] \
    ".subckt wake_seq phi1 pd en amp_en rst ready VDDD VSS\nx1 rst ready VDDD VSS sg13g2_inv_1\n.ends wake_seq\n"
  write_file [file join $folder model pop_slew_model.sv] "module pop_slew_model;\nendmodule\n"
  write_file [file join $folder benches wake_seq_tb.sv] \
    "module wake_seq_tb;\n  initial begin\n$body\n    \$finish;\n  end\nendmodule\n"
  write_file [file join $folder benches wake_seq_reset_tb.sv] \
    "module wake_seq_reset_tb;\n  initial begin\n$reset_body\n    \$finish;\n  end\nendmodule\n"
  return $folder
}

proc run_in {folder} {
  set here [pwd]
  cd $folder
  set ::env(SIGNOFF_DIR) [file join $folder out]
  try {
    return [exec tclsh $::script]
  } finally {
    unset ::env(SIGNOFF_DIR)
    cd $here
  }
}

proc figures {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
  }
  return $result
}

set two_checks {
    $display("count pass (4)");
    $display("timing fail (1 of 4)");
    $display("failures = 1");}
set reset_two {    $display("unknown_outputs = 2");}

test sequencer-1.1 {failed checks counted from the summary} -body {
  sequencer::failures "synchroniser pass (3)\nwake_count fail (2 of 9)\nclock_stopped fail (1 of 2)\nfailures = 2\n"
} -result 2

test sequencer-1.2 {a clean bench gives zero} -body {
  sequencer::failures "synchroniser pass (3)\nwake_count pass (9)\nfailures = 0\n"
} -result 0

test sequencer-1.3 {no summary line fails} -body {
  sequencer::failures "synchroniser pass (3)\nwake_count fail (2 of 9)\n"
} -returnCodes error -result {0 summary lines 'failures = N' in the log, not one}

test sequencer-1.4 {two summary lines fail} -body {
  sequencer::failures "synchroniser pass (3)\nfailures = 0\nfailures = 0\n"
} -returnCodes error -result {2 summary lines 'failures = N' in the log, not one}

test sequencer-1.5 {a garbled summary fails} -body {
  sequencer::failures "synchroniser pass (3)\nfailures = x\n"
} -returnCodes error -match glob -result {0 summary lines*}

test sequencer-1.6 {a summary that disagrees with the checks fails} -body {
  sequencer::failures "synchroniser pass (3)\nwake_count fail (2 of 9)\nfailures = 0\n"
} -returnCodes error -result {summary gives 0 failures, the checks 1}

test sequencer-1.7 {a summary with no check fails} -body {
  sequencer::failures "failures = 0\n"
} -returnCodes error -result {no check reported pass or fail}

test sequencer-1.8 {unknown outputs read from their summary} -body {
  sequencer::summary "phi1 low: en 0\nunknown_outputs = 3\n" unknown_outputs
} -result 3

test sequencer-2.1 {both figures printed from the benches' summaries} -body {
  set result [figures [run_in [fake_root figures $two_checks $reset_two]]]
  list [dict get $result failures] [dict get $result unknown_outputs]
} -result {1 4}

test sequencer-2.2 {a bench that stops before its summary exits 1} -body {
  run_in [fake_root early {    $display("count pass (4)");} $reset_two]
} -returnCodes error -match glob -result {*0 summary lines 'failures = N'*}

test sequencer-2.3 {a compile error exits 1} -body {
  run_in [fake_root broken "    \$display(\"count pass\")\n    oops;" $reset_two]
} -returnCodes error -match glob -result {*wake_seq_tb: iverilog failed*}

test sequencer-2.4 {a missing model exits 1} -body {
  set folder [fake_root missing $two_checks $reset_two]
  file delete [file join $folder model pop_slew_model.sv]
  run_in $folder
} -returnCodes error -match glob -result {*missing model/pop_slew_model.sv*}

test sequencer-2.5 {a reset test with no summary exits 1} -body {
  run_in [fake_root reset $two_checks {    $display("phi1 low: en 0");}]
} -returnCodes error -match glob -result {*0 summary lines 'unknown_outputs = N'*}

test sequencer-2.7 {a missing cell netlist exits 1} -body {
  set folder [fake_root nospice $two_checks $reset_two]
  file delete [file join $folder build logic wake_seq.spice]
  run_in $folder
} -returnCodes error -match glob -result {*missing build/logic/wake_seq.spice*}

test sequencer-2.6 {a bench that ends in a fatal error exits 1} -body {
  run_in [fake_root fatal "    \$display(\"count pass (4)\");\n    \$fatal(1, \"stuck\");" $reset_two]
} -returnCodes error -match glob -result {*wake_seq_tb: vvp failed*}

# kit ports in SPICE order, as the kit's netlist gives them
set cells [scratch cells.spice]
write_file $cells [join {
  ".subckt sg13g2_inv_1 Y A VDD VSS"
  ".ends"
  ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS"
  ".ends"
  ""} \n]

proc netlist {lines} {
  set path [scratch wake_seq.spice]
  write_file $path [join [concat {"* generated"} {".subckt wake_seq phi1 pd en amp_en rst ready VDDD VSS"} \
    $lines {".ends wake_seq"}] \n]
  sequencer::netlist_verilog $path $::cells
}

test sequencer-3.1 {cells connected by pin name, supplies dropped, inner nets declared} -body {
  netlist {"x1 rst ready VDDD VSS sg13g2_inv_1" "x2 ready phi1 net4 reset_n VDDD VSS sg13g2_dfrbpq_1"
    "x3 reset_n pd VDDD VSS sg13g2_inv_1"}
} -result {module wake_seq (
  input phi1,
  input pd,
  output en,
  output amp_en,
  output rst,
  output ready
);
  wire net4;
  wire reset_n;
  sg13g2_inv_1 x1 (.Y(rst), .A(ready));
  sg13g2_dfrbpq_1 x2 (.Q(ready), .CLK(phi1), .D(net4), .RESET_B(reset_n));
  sg13g2_inv_1 x3 (.Y(reset_n), .A(pd));
endmodule
}

test sequencer-3.2 {a pin tied to a supply fails} -body {
  netlist {"x1 ready phi1 net4 VDDD VDDD VSS sg13g2_dfrbpq_1"}
} -returnCodes error -match glob -result {*x1 ties RESET_B to VDDD}

test sequencer-3.3 {a cell the kit lacks fails} -body {
  netlist {"x1 rst ready VDDD VSS sg13g2_inv_9"}
} -returnCodes error -match glob -result {*cell sg13g2_inv_9 is not in the kit}

test sequencer-3.4 {a node count that misses the pins fails} -body {
  netlist {"x1 rst VDDD VSS sg13g2_inv_1"}
} -returnCodes error -match glob -result {*x1 has 3 nodes, sg13g2_inv_1 4 pins}

test sequencer-3.5 {other ports fail} -body {
  set path [scratch wake_seq.spice]
  write_file $path ".subckt wake_seq phi1 pd en rst ready VDDD VSS\nx1 rst ready VDDD VSS sg13g2_inv_1\n.ends\n"
  sequencer::netlist_verilog $path $cells
} -returnCodes error -match glob -result {*wake_seq has ports 'phi1 pd en rst ready VDDD VSS'}

test sequencer-3.6 {an empty subcircuit fails} -body {
  netlist {}
} -returnCodes error -match glob -result {*no cell in wake_seq}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
