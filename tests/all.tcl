package require tcltest
namespace import ::tcltest::*

# every tests/*.test file, then one closing line of counts
# the hook runs after each file and once more for the whole run, whose counts are the totals
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
