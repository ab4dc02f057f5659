proc environment {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
  return $default
}

# started from the project's root
set root [pwd]
set flow_home [environment FLOW_HOME /opt/orfs/flow]
set kit_lib [file join [environment PDK_ROOT /opt/pdk] ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set platform [file join $flow_home platforms ihp-sg13g2]
set work_home [file join $root build flow]
set results [file join $work_home results ihp-sg13g2 wake_seq base]
set logs [file join $work_home logs ihp-sg13g2 wake_seq base]
set reports [file join $work_home reports ihp-sg13g2 wake_seq base]
set corners {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc run_flow {} {
  global root flow_home work_home
  file delete -force $work_home
  file mkdir $work_home
  set log [file join $work_home make.log]
  if {[catch {
    exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work_home route >& $log
  }]} {
    error "the flow stopped, see $log"
  }
}

# final DRC count of the detailed router, from its metrics and its report
proc route_violations {logs reports} {
  set metrics [file join $logs 5_2_route.json]
  if {![file readable $metrics]} {error "no route metrics $metrics"}
  set channel [open $metrics]
  set text [read $channel]
  close $channel
  if {![regexp {"detailedroute__route__drc_errors": (\d+)} $text -> count]} {
    error "no DRC count in $metrics"
  }
  set drc_report [file join $reports 5_route_drc.rpt]
  if {![file readable $drc_report]} {error "no route DRC report $drc_report"}
  set channel [open $drc_report]
  set listed [regexp -all -line {^\s*violation type:} [read $channel]]
  close $channel
  if {$listed != $count} {error "route metrics give $count violations, the DRC report $listed"}
  return $count
}

proc time_corners {} {
  global root results platform kit_lib corners
  define_corners {*}[dict keys $corners]
  dict for {corner library} $corners {
    read_liberty -corner $corner [file join $kit_lib $library]
  }
  read_db [file join $results 5_route.odb]
  read_sdc [file join $root flow wake_seq.sdc]
  source [file join $platform setRC.tcl]
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
  set_propagated_clock [all_clocks]

  set slacks {}
  dict for {corner library} $corners {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {error "no timed path at the $corner corner"}
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    dict set slacks $corner [list $setup $hold]
  }
  report_checks -path_delay max -corner slow
  report_checks -path_delay min -corner fast
  return $slacks
}

proc main {} {
  run_flow
  global logs reports
  set violations [route_violations $logs $reports]
  set slacks [time_corners]
  set setup {}
  set hold {}
  foreach pair [dict values $slacks] {
    lappend setup [lindex $pair 0]
    lappend hold [lindex $pair 1]
  }
  puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
  puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
  puts "violations = $violations"
}

# under tclsh (the tcltest cases) only the procedures are defined
if {[info commands read_db] ne ""} {
  if {[catch main message]} {
    puts stderr "flow: $message"
    exit 1
  }
  exit 0
}
