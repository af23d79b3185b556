# Runs every tcltest file in tests/ and fails when any test fails
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_tests [expr {$::failed_tests + $numTests(Failed)}]
}
set failed_tests 0
runAllTests
if {$failed_tests > 0} {
    exit 1
}
