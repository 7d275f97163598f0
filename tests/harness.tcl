# Sources one suite under tcltest and prints its totals in a form run.tcl reads.

package require tcltest
set suite $::env(DUMAL_SUITE)
set ::testroot [file dirname [file dirname [file normalize $suite]]]
lappend auto_path [file join $::testroot dumal]
tcltest::configure -verbose {e} -testdir [file dirname $suite]

set status [catch {uplevel #0 [list source $suite]} message]
if {$status} {
    puts "error in $suite: $::errorInfo"
} else {
    puts "DUMAL-TOTALS passed $tcltest::numTests(Passed) failed $tcltest::numTests(Failed) skipped $tcltest::numTests(Skipped)"
}
tcltest::cleanupTests
if {[info commands quit] ne ""} {
    quit -noprompt
}
exit [expr {$status != 0}]
