package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root flow wake_seq.tcl]

proc write_file {path text} {
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# route metrics with an earlier iteration's count ahead of the final one,
# and a DRC report that lists count violations
proc route_case {name iteration final count} {
  set folder [scratch $name]
  file delete -force $folder
  write_file [file join $folder logs 5_2_route.json] [join [list "\{" \
    "  \"detailedroute__route__drc_errors__iter:0\": $iteration," \
    "  \"detailedroute__route__drc_errors\": $final," \
    "  \"detailedroute__route__wirelength\": 2140" "\}"] \n]
  set listing ""
  for {set index 0} {$index < $count} {incr index} {
    append listing "violation type: Metal2.Short\n\tsrcs: net$index net[expr {$index + 1}]\n"
    append listing "\tbbox = ( 30.1, 40.2 ) - ( 30.5, 40.4 ) on Layer Metal2\n"
  }
  write_file [file join $folder reports 5_route_drc.rpt] $listing
  return $folder
}

proc violations {folder} {
  route_violations [file join $folder logs] [file join $folder reports]
}

test flow-1.1 {final count read, not an earlier iteration's} -body {
  violations [route_case clean 7 0 0]
} -result 0

test flow-1.2 {a known count matches its report} -body {
  violations [route_case three 0 3 3]
} -result 3

test flow-1.3 {metrics that disagree with the report fail} -body {
  violations [route_case mismatch 5 2 3]
} -returnCodes error -result {route metrics give 2 violations, the DRC report 3}

test flow-1.4 {missing metrics fail} -body {
  set folder [route_case nometrics 0 0 0]
  file delete [file join $folder logs 5_2_route.json]
  violations $folder
} -returnCodes error -match glob -result {no route metrics *}

test flow-1.5 {metrics without the final count fail} -body {
  set folder [route_case garbled 0 0 0]
  write_file [file join $folder logs 5_2_route.json] "\{\"detailedroute__route__drc_errors__iter:0\": 0\}"
  violations $folder
} -returnCodes error -match glob -result {no DRC count in *}

test flow-1.6 {a missing DRC report fails} -body {
  set folder [route_case noreport 0 0 0]
  file delete [file join $folder reports 5_route_drc.rpt]
  violations $folder
} -returnCodes error -match glob -result {no route DRC report *}

file delete -force [file join [tcltest::temporaryDirectory] scratch]
cleanupTests
