package require tcltest

set failed 0
set passed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
    set ::passed $numTests(Passed)
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1
tcltest::runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
