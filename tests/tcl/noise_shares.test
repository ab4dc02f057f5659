package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root tcl noise_shares.tcl]

# One point a decade from 1 kHz to 10 MHz. M5 and M6 are white, 3 and
# 4 nV/rtHz; M17 is a 1/f device of 1 uV/rtHz at 1 kHz; two units of S3
# in opposite halves make 1 nV/rtHz each. M5 and the testbench resistor
# carry generator vectors, and M5 one flicker name twice, as ngspice
# writes them. Each vector is NAME {DENSITY_AT_1KHZ SLOPE ?generator?},
# its density falling as f^(-SLOPE/2).
set noise_devices {
  onoise_n.xota.xm5.nsg13_hv_nmos {3e-9 0}
  onoise_n.xota.xm5.nsg13_hv_nmos_idid {3e-9 0 generator}
  onoise_n.xota.xm5.nsg13_hv_nmos_flicker {0 0 generator}
  onoise_n.xota.xm5.nsg13_hv_nmos_flicker {0 0 generator}
  onoise_n.xota.xm6.nsg13_hv_nmos {4e-9 0}
  onoise_n.xota.xm17.nsg13_hv_nmos {1e-6 1}
  onoise_n.xhalfp.xs3_1.xm1.nsg13_hv_nmos {1e-9 0}
  onoise_n.xhalfn.xs3_4.xm2.nsg13_hv_pmos {1e-9 0}
  onoise_rvcm {1e-12 0}
  onoise_rvcm_thermal {1e-12 0 generator}
}
set noise_frequencies {1e3 1e4 1e5 1e6 1e7}

# densities and total records; scale multiplies onoise_spectrum and
# total_scale onoise_total, to plant a mismatch
proc noise_records {name devices {scale 1.0} {total_scale 1.0} {frequencies ""}} {
  if {$frequencies eq ""} {set frequencies $::noise_frequencies}
  set names {frequency onoise_spectrum}
  set columns [list $frequencies {}]
  set sums [lrepeat [llength $frequencies] 0.0]
  set integral 0.0
  foreach {vector spec} $devices {
    lassign $spec density slope generator
    set column {}
    set index 0
    foreach frequency $frequencies {
      set value [expr {$density * sqrt((1e3 / $frequency) ** $slope)}]
      lappend column $value
      if {$generator eq ""} {lset sums $index [expr {[lindex $sums $index] + $value ** 2}]}
      incr index
    }
    if {$generator eq ""} {
      set low [lindex $frequencies 0]
      set high [lindex $frequencies end]
      if {$slope == 1} {
        set integral [expr {$integral + $density ** 2 * $low * log($high / $low)}]
      } else {
        set integral [expr {$integral + $density ** 2 * ($high - $low)}]
      }
    }
    lappend names $vector
    lappend columns $column
  }
  set spectrum {}
  foreach sum $sums {lappend spectrum [expr {sqrt($sum) * $scale}]}
  lset columns 1 $spectrum
  write_raw [scratch $name.raw] $names $columns
  write_raw [scratch ${name}_total.raw] {v(onoise_total_rvcm) v(onoise_total)} \
    [list [list 1e-12] [list [expr {sqrt($integral) * $total_scale}]]]
  list [scratch $name.raw] [scratch ${name}_total.raw]
}

proc share_lines {text} {
  set result [dict create]
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
      dict set result $name $value
    } elseif {[regexp {^(\S+ \S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> group \
        density10k share10k density1m share1m rms share]} {
      dict set result $group [list $density10k $share10k $density1m $share1m $rms $share]
    }
  }
  return $result
}

# within 0.5%, which the printed digits allow
proc near {value expected} {
  expr {abs($value / $expected - 1) <= 0.005}
}

test noise_shares-1.1 {known shares: white pair, 1/f device and switch units} -body {
  set result [share_lines [exec tclsh $script {*}[noise_records known $noise_devices]]]
  lassign [dict get $result "ota M5/M6"] density10k - density1m share1m rms share
  lassign [dict get $result "ota M17/M18"] flicker10k share10k flicker1m - flicker_rms flicker_share
  set flicker_power [expr {1e-12 * 1e3 * log(1e4)}]
  set total_power [expr {$flicker_power + 27e-18 * (1e7 - 1e3)}]
  list [near $density10k 5.0] [near $density1m 5.0] [near $share1m [expr {100 * 25e-18 / 1.027e-15}]] \
    [near $rms [expr {5e-9 * sqrt(1e7 - 1e3) * 1e6}]] \
    [near $share [expr {100 * 25e-18 * (1e7 - 1e3) / $total_power}]] \
    [near $flicker10k [expr {1e9 * sqrt(1e-13)}]] [near $flicker1m [expr {1e9 * sqrt(1e-15)}]] \
    [near $share10k [expr {100 * 1e-13 / (1e-13 + 27e-18)}]] \
    [near $flicker_rms [expr {sqrt($flicker_power) * 1e6}]] \
    [near $flicker_share [expr {100 * $flicker_power / $total_power}]] \
    [near [dict get $result held_uv] [expr {sqrt($total_power) * 1e6}]] \
    [near [dict get $result held_devices_uv] [dict get $result held_uv]] \
    [near [lindex [dict get $result "integrator S3"] 2] [expr {sqrt(2)}]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test noise_shares-1.2 {generator vectors and the testbench are kept apart} -body {
  set text [exec tclsh $script {*}[noise_records known $noise_devices]]
  list [regexp -line {^ota M5/M6 } $text] [regexp -line {idid|flicker|^ota M5 } $text] \
    [regexp -line {^1 other groups } $text]
} -result {1 0 1}

test noise_shares-1.3 {groups by the schematic's device name} -body {
  set devices {
    onoise_n.xota.xm10.nsg13_hv_pmos {2e-9 0}
    onoise_n.xota.xm9.nsg13_hv_pmos {2e-9 0}
    onoise_n.xcmfb.xs1pn.nsg13_hv_nmos {1e-9 0}
    onoise_n.xcmfb.xs1nn.nsg13_hv_nmos {1e-9 0}
    onoise_r.xcmfb.xccrp.r1 {1e-9 0}
    onoise_n.xbias.xmn1.nsg13_hv_nmos {1e-9 0}
    onoise_n.xhalfn.xs2_3.xm2.nsg13_hv_pmos {1e-9 0}
    onoise_r.xhalfp.xcs.r1 {1e-9 0}
    onoise_n.xmref.nsg13_hv_pmos {1e-9 0}
  }
  set result [share_lines [exec tclsh $script {*}[noise_records groups $devices]]]
  lmap group {"ota M9/M10" "cmfb S1" "cmfb CCR" "bias MN1" "integrator S2" "integrator CS" "testbench xmref"} {
    dict exists $result $group
  }
} -result {1 1 1 1 1 1 1}

test noise_shares-2.1 {the largest share comes first, in either order} -body {
  set small {onoise_n.xota.xm1.nsg13_hv_nmos {1e-9 0}}
  set large {onoise_n.xota.xm3.nsg13_hv_pmos {3e-9 0}}
  set first [exec tclsh $script {*}[noise_records small_first [concat $small $large]]]
  set second [exec tclsh $script {*}[noise_records large_first [concat $large $small]]]
  lmap text [list $first $second] {
    regexp {ota M3/M4[^\n]*\nota M1/M2} $text
  }
} -result {1 1}

test noise_shares-3.1 {missing records fail} -body {
  list [catch {exec tclsh $script [scratch absent.raw] [scratch absent_total.raw]}] \
    [catch {exec tclsh $script [lindex [noise_records known $noise_devices] 0] [scratch absent_total.raw]}]
} -result {1 1}

test noise_shares-3.2 {garbled record fails} -body {
  set channel [open [scratch garbled.raw] w]
  puts $channel "Title: garbled\nNo. Variables: x"
  close $channel
  catch {exec tclsh $script [scratch garbled.raw] [lindex [noise_records known $noise_devices] 1]}
} -result 1

test noise_shares-3.3 {devices that miss the total density by 5% fail} -body {
  catch {exec tclsh $script {*}[noise_records off $noise_devices 1.05]}
} -result 1

test noise_shares-3.4 {devices that miss the integrated total by 5% fail} -body {
  catch {exec tclsh $script {*}[noise_records off $noise_devices 1.0 0.95]}
} -result 1

test noise_shares-3.5 {a sweep without a 1 MHz point fails} -body {
  catch {exec tclsh $script {*}[noise_records sparse $noise_devices 1.0 1.0 {1e3 1e4 1e5 2e6 1e7}]}
} -result 1

test noise_shares-3.6 {a record without device vectors fails} -body {
  catch {exec tclsh $script {*}[noise_records empty {}]}
} -result 1

test noise_shares-3.7 {a totals record without onoise_total fails} -body {
  lassign [noise_records known $noise_devices] densities
  write_raw [scratch no_total.raw] {v(inoise_total)} {{1e-6}}
  catch {exec tclsh $script $densities [scratch no_total.raw]}
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
