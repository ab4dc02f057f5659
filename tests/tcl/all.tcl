package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
tcltest::configure -singleproc 1
set scratch [file join [file dirname [file dirname [tcltest::configure -testdir]]] build tests]
file mkdir $scratch
tcltest::configure -tmpdir $scratch
set failed 0
proc tcltest::cleanupTestsHook {} {
  variable numTests
  set ::failed $numTests(Failed)
}
tcltest::runAllTests
if {$failed > 0} {
  puts "tcltest: $failed failed"
  exit 1
}
