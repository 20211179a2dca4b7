# Tcl test runner

package require Tcl 8.6
package require tcltest

set testDirectory [file dirname [file normalize [info script]]]
set rootDirectory [file dirname [file dirname $testDirectory]]
set auto_path [linsert $auto_path 0 [file join $rootDirectory lib]]

tcltest::configure -testdir $testDirectory -singleproc 1 {*}$argv

# Keep the totals across files; cleanupTests resets them when this is true.
set tcltest::testSingleFile false

# Source every test file
set broken 0
foreach file [lsort [glob -nocomplain -directory $testDirectory *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "  could not source [file tail $file]: $message"
        incr broken
    }
}

# Report totals
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
set summary "tcl: $passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
if {$broken > 0} {
    puts "could not source $broken file(s)"
}
puts $summary

exit [expr {$failed > 0 || $broken > 0}]
