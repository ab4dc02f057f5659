package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root tcl layout_rules.tcl]

# exit code and printed text of the rule script on the given files
proc rules {args} {
  set code 0
  if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
    lassign [dict get $options -errorcode] kind - status
    if {$kind ne "CHILDSTATUS"} {return -options $options $output}
    set code $status
  }
  return [list $code $output]
}

proc figure {output name} {
  if {![regexp -line "^[string map {. \\.} $name] = (\\S+)$" $output -> value]} {return ""}
  return $value
}

# exit code, LU.b worst and wide-space violations of one layout case
proc measure {name text} {
  lassign [rules [write_gds [scratch $name.gds] $text]] code output
  return [list $code [figure $output $name.lub_worst_um] [figure $output $name.wide_space_violations]]
}

proc near {value expected {tolerance 0.01}} {
  expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# A wide line beside a 0.2 um line at space over run, as a case. The wide
# line is long enough to cover the run.
proc pair {layer width space run {length 20}} {
  set near [expr {$width + $space}]
  return [join [list "cell pair" "$layer 0 0 $width $length" \
    "$layer $near 0.5 [expr {$near + 0.2}] [expr {0.5 + $run}]"] \n]
}

proc reversed {text} {
  set lines [split [string trim $text] \n]
  set cell [lsearch -inline $lines {cell *}]
  set shapes [lsearch -all -inline -not $lines {cell *}]
  return [join [list $cell {*}[lreverse $shapes]] \n]
}

test layout_rules-1.1 {Metal1 line 0.31 um wide at 0.2 um over 2 um is one M1.e space} -body {
  lassign [rules [write_gds [scratch pair.gds] [pair Metal1 0.31 0.2 2]]] code output
  list $code [figure $output pair.wide_space_violations] \
    [regexp {M1\.e Metal1 at \(0\.410, 1\.500\) um space 0\.200 um under 0\.22 um, width 0\.310 um, run 2\.000 um} $output]
} -result {1 1 1}

test layout_rules-1.2 {Metal1 line 0.29 um wide is no wide line} -body {
  measure pair [pair Metal1 0.29 0.2 2]
} -result {0 {} 0}

test layout_rules-1.3 {Metal2 line 0.40 um wide at 0.23 um is one M2.e space} -body {
  measure pair [pair Metal2 0.40 0.23 2]
} -result {1 {} 1}

test layout_rules-1.4 {Metal2 line 0.38 um wide at 0.23 um passes, though Metal1 would fail} -body {
  list [measure pair [pair Metal2 0.38 0.23 2]] [measure pair [pair Metal1 0.38 0.2 2]]
} -result {{0 {} 0} {1 {} 1}}

test layout_rules-1.5 {Metal1 space at 0.23 um passes} -body {
  measure pair [pair Metal1 0.5 0.23 2]
} -result {0 {} 0}

test layout_rules-1.6 {parallel run of 1.1 um counts, 0.9 um does not} -body {
  list [measure pair [pair Metal1 0.5 0.2 1.1]] [measure pair [pair Metal1 0.5 0.2 0.9]] \
    [measure pair [pair Metal3 0.5 0.2 1.1]] [measure pair [pair Metal3 0.5 0.2 0.9]]
} -result {{1 {} 1} {0 {} 0} {1 {} 1} {0 {} 0}}

test layout_rules-1.7 {0.5 um beside a line of 10.5 um over 10.5 um is one M1.f space} -body {
  lassign [rules [write_gds [scratch pair.gds] [pair Metal1 10.5 0.5 10.5]]] code output
  list $code [figure $output pair.wide_space_violations] \
    [regexp {M1\.f Metal1 at \(10\.750, 5\.750\) um space 0\.500 um under 0\.6 um, width 10\.500 um, run 10\.500 um} $output]
} -result {1 1 1}

test layout_rules-1.8 {the 10 um tier needs both width and run over 10 um} -body {
  list [measure pair [pair Metal1 9.5 0.5 10.5]] [measure pair [pair Metal1 10.5 0.5 9.5]] \
    [measure pair [pair Metal4 10.5 0.5 10.5]] [measure pair [pair Metal4 9.5 0.5 10.5]]
} -result {{0 {} 0} {0 {} 0} {1 {} 1} {0 {} 0}}

test layout_rules-1.9 {TopMetal2 at 4 um beside a 6 um line: run of 51 um fails, 49 um passes} -body {
  list [measure pair [pair TopMetal2 6 4 51 60]] [measure pair [pair TopMetal2 6 4 49 60]] \
    [measure pair [pair TopMetal2 4.9 4 51 60]]
} -result {{1 {} 1} {0 {} 0} {0 {} 0}}

test layout_rules-1.10 {abutting and overlapping shapes merge into one line} -body {
  lassign [rules [write_gds [scratch merged.gds] [layout_case wide_merged]]] code output
  list $code [figure $output merged.wide_space_violations] \
    [regexp {M1\.e Metal1 at \(0\.410, 2\.000\) um space 0\.200 um under 0\.22 um, width 0\.310 um, run 3\.000 um} $output]
} -result {1 1 1}

test layout_rules-1.11 {two wide lines give one space, other layers none} -body {
  lassign [rules [write_gds [scratch both.gds] [layout_case wide_both]]] code output
  list $code [figure $output both.wide_space_violations] [regexp -all {M1\.e Metal1 at \(0\.600, 1\.000\)} $output]
} -result {1 1 1}

# the pair of pair with the 0.2 um line on the wide line's left
proc pair_left {layer width space run {length 20}} {
  set far [expr {-$space - 0.2}]
  return [join [list "cell pair" "$layer $far 0.5 [expr {-$space}] [expr {0.5 + $run}]" \
    "$layer 0 0 $width $length"] \n]
}

test layout_rules-1.12 {the unequal pair either side and in either order} -body {
  set result {}
  foreach text [list [pair Metal1 0.31 0.2 2] [pair_left Metal1 0.31 0.2 2] \
      [pair Metal1 0.29 0.2 2] [pair_left Metal1 0.29 0.2 2]] {
    lappend result [measure pair $text] [measure pair [reversed $text]]
  }
  set result
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {0 {} 0} {0 {} 0} {0 {} 0} {0 {} 0}}

test layout_rules-2.1 {strip tied at one end reads its length} -body {
  lassign [rules [write_gds [scratch strip_end.gds] [layout_case lub_strip_end]]] code output
  list $code [near [figure $output strip_end.lub_worst_um] 40.5] \
    [regexp {LU\.b N\+ area \(0\.000, 0\.000\) to \(40\.000, 1\.000\) um, point \(40\.000, [01]\.000\) um is 40\.500 um} $output]
} -result {1 1 1}

test layout_rules-2.2 {strip tied beside its middle passes} -body {
  lassign [measure strip_middle [layout_case lub_strip_middle]] code worst count
  list $code [near $worst [expr {hypot(19.5, 1.5)}]] $count
} -result {0 1 0}

test layout_rules-2.3 {N+ inside NWell is not measured} -body {
  lassign [measure nwell [layout_case lub_nwell]] code worst
  list $code [near $worst [expr {hypot(1.0, 4.0)}]]
} -result {0 1}

test layout_rules-2.4 {worst of two areas and two ties in either order} -body {
  set text [layout_case lub_two_areas]
  lassign [measure two_areas $text] code worst
  lassign [measure two_areas [reversed $text]] code_reversed worst_reversed
  list $code $code_reversed [near $worst [expr {hypot(12, 10)}]] [expr {$worst == $worst_reversed}]
} -result {0 0 1 1}

test layout_rules-2.5 {a tie without a contact is no tie} -body {
  lassign [measure uncontacted [layout_case lub_uncontacted]] code worst
  list $code [near $worst 30.0]
} -result {1 1}

test layout_rules-2.6 {the pSD part of an Activ is a butted tie for the rest} -body {
  lassign [measure butted [layout_case lub_butted]] code worst
  list $code [near $worst 10.0]
} -result {0 1}

test layout_rules-2.7 {a cell without N+ outside NWell gives no LU.b figure} -body {
  lassign [rules [write_gds [scratch no_nplus.gds] [layout_case lub_no_nplus]]] code output
  list $code [figure $output no_nplus.lub_worst_um] [regexp {no_nplus: top cell no_nplus, 0 N\+ areas outside NWell, 1 of 1 substrate ties contacted} $output]
} -result {0 {} 1}

test layout_rules-2.8 {N+ without any tie fails without a figure} -body {
  lassign [rules [write_gds [scratch no_tie.gds] "cell no_tie\nActiv 0 0 2 1"]] code output
  list $code [figure $output no_tie.lub_worst_um] [regexp {LU\.b no contacted substrate tie} $output]
} -result {1 {} 1}

test layout_rules-3.1 {placed flat, rotated, mirrored or arrayed the figures hold} -body {
  set result {}
  foreach place {
    "sref unit 0 0"
    "sref unit 100 50 rotate 90"
    "sref unit 100 50 rotate 270 mirror"
    "sref unit -20 7 rotate 180 mirror"
    "aref unit 0 0 1 1 100 50 rotate 90 mirror"
  } {
    lassign [measure hierarchy [layout_case hierarchy [list @PLACE $place]]] code worst count
    lappend result [list $code [near $worst 40.5] $count]
  }
  set result
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test layout_rules-3.2 {an array of six places six spaces and keeps the worst} -body {
  lassign [measure hierarchy [layout_case hierarchy {@PLACE "aref unit 0 0 2 3 100 50 rotate 180"}]] code worst count
  list $code [near $worst 40.5] $count
} -result {1 1 6}

test layout_rules-4.1 {missing file exits 2} -body {
  lassign [rules [scratch absent.gds]] code output
  list $code [string match {*absent.gds does not exist*} $output]
} -result {2 1}

test layout_rules-4.2 {truncated file exits 2} -body {
  set channel [open [write_gds [scratch whole.gds] [layout_case lub_strip_end]] rb]
  set data [read $channel]
  close $channel
  set result {}
  foreach cut {40 1 4} {
    set channel [open [scratch cut$cut.gds] wb]
    puts -nonewline $channel [string range $data 0 end-$cut]
    close $channel
    lassign [rules [scratch cut$cut.gds]] code output
    lappend result $code [string match *truncated* $output]
  }
  set result
} -result {2 1 2 1 2 1}

test layout_rules-4.3 {garbled record exits 2} -body {
  set channel [open [write_gds [scratch whole.gds] [layout_case lub_strip_end]] rb]
  set data [read $channel]
  close $channel
  set at [string first [binary format Sucucu 4 8 0] $data]
  set result {}
  foreach {name bytes} [list type.gds [binary format Sucucu 4 99 0] length.gds [binary format Sucucu 5 8 0] \
      kind.gds [binary format Sucucu 4 8 3]] {
    set channel [open [scratch $name] wb]
    puts -nonewline $channel [string replace $data $at [expr {$at + 3}] $bytes]
    close $channel
    lassign [rules [scratch $name]] code output
    lappend result $code [string match *garbled* $output]
  }
  set result
} -result {2 1 2 1 2 1}

test layout_rules-4.4 {a bad file among good ones exits 2 after the good ones} -body {
  lassign [rules [write_gds [scratch strip_middle.gds] [layout_case lub_strip_middle]] [scratch absent.gds]] code output
  list $code [near [figure $output strip_middle.lub_worst_um] [expr {hypot(19.5, 1.5)}]]
} -result {2 1}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
