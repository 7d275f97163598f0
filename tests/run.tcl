#!/usr/bin/env tclsh
# Runs every tests/*.test suite, each in its own interpreter, and prints the totals.
# Suites named *.magic.test run inside Magic with the sky130A tech, the others in tclsh.
# A failure listed in tests/misses.txt is reported but does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

proc readmisses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> suite name reason]} {
            close $channel
            puts "tests/misses.txt: cannot read the line \"$line\""
            exit 1
        }
        dict set misses $suite/$name $reason
    }
    close $channel
    return $misses
}

set misses [readmisses [file join $here misses.txt]]
if {![info exists ::env(PDK_ROOT)]} {
    puts "run.tcl: PDK_ROOT is not set"
    exit 1
}
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set passed 0
set failed 0
set unexpected {}
set missed {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    if {[string match *.magic.test $name]} {
        set command [list magic -dnull -noconsole -rcfile $magicrc [file join $here harness.tcl]]
    } else {
        set command [list tclsh [file join $here harness.tcl]]
    }
    set ::env(DUMAL_SUITE) $suite
    set status [catch {exec {*}$command 2>@1} output]
    set totals [regexp -all -inline {DUMAL-TOTALS passed (\d+) failed (\d+) skipped (\d+)} $output]
    if {[llength $totals] != 4} {
        puts $output
        puts "$name: no totals, the suite did not finish"
        incr failed
        lappend unexpected "$name (did not finish)"
        continue
    }
    lassign $totals -> suitepassed suitefailed skipped
    if {$skipped != 0} {
        puts $output
        puts "$name: $skipped cases were skipped"
        lappend unexpected "$name (skipped cases)"
    }
    incr passed $suitepassed
    incr failed $suitefailed
    set names [regexp -all -inline {==== (\S+) FAILED} $output]
    if {[llength $names] / 2 != $suitefailed} {
        puts $output
        lappend unexpected "$name (failures without names)"
    }
    foreach {-> test} $names {
        if {[dict exists $misses $name/$test]} {
            lappend missed "$name $test: [dict get $misses $name/$test]"
        } else {
            lappend unexpected "$name $test"
        }
    }
    if {[llength $names] > 0} {
        puts $output
    }
    puts [format "%-28s %3d passed, %d failed" $name $suitepassed $suitefailed]
}

foreach line $missed {
    puts "listed miss: $line"
}
dict for {key reason} $misses {
    lassign [split $key /] suite test
    if {[lsearch -glob $missed "$suite $test:*"] < 0} {
        puts "listed miss passes now, take it off tests/misses.txt: $suite $test"
    }
}
foreach line $unexpected {
    puts "unexpected: $line"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
