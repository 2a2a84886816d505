package require tcltest
namespace import ::tcltest::*

# every tests/*.test file in this interpreter, then one closing line of counts
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

# a file that exits would end the run early and hide its count, so exit is refused while the files run
rename exit runner_exit
proc exit {args} {
    error "a test file called exit"
}

# a file that stops with an error is counted as a failure, since tcltest only lists it
set broken {}
rename source runner_source
proc source {args} {
    if {[catch {uplevel 1 [list runner_source {*}$args]} message options]} {
        lappend ::broken [lindex $args end]
        return -options $options $message
    }
}

# the hook runs after each file and once more for the whole run, whose counts are the totals
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
if {[catch {runAllTests} message]} {
    puts "error: $message"
    runner_exit 1
}
incr failed [llength $broken]
puts "$passed passed, $failed failed"
runner_exit [expr {$failed > 0 || $passed == 0}]
