# Trim coverage of the tap string (ref/trim.tcl): K = 28 fixed units, codes 0 to 7, 600 mV target

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot ref trim.tcl]

proc percent {level} {
    format %.3f [lindex [trim::nearest $level] 1]
}

# every level of the 541 to 689 mV window, on a 0.1 mV grid
test window-covered {every level of the untrimmed window trims within 1.72 %, the worst 1.69 % at 671.2 mV} -body {
    set worst {0 0 0}
    for {set tenth 5410} {$tenth <= 6890} {incr tenth} {
        set level [expr {$tenth / 10.0}]
        lassign [trim::check $level] code error
        if {$error > [lindex $worst 1]} {
            set worst [list $level $error $code]
        }
    }
    lassign $worst level error code
    list $level [format %.2f $error] $code
} -result {671.2 1.69 0}

test below-range {540 mV is out of trim range} -body {
    trim::check 540
} -returnCodes error -result {trim: 540 mV is out of trim range, code 7 leaves 1.818 %}

test above-range {695 mV is out of trim range} -body {
    trim::check 695
} -returnCodes error -result {trim: 695 mV is out of trim range, code 0 leaves 1.793 %}

# edges: 600 (1 - 0.0172) 33/36 = 540.54 mV and 600 (1 + 0.0172) 33/29 = 694.52 mV
test low-edge {540.6 mV trims, 540.5 mV does not} -body {
    list [lindex [trim::check 540.6] 0] [catch {trim::check 540.5}]
} -result {7 1}

test high-edge {694.5 mV trims, 694.6 mV does not} -body {
    list [lindex [trim::check 694.5] 0] [catch {trim::check 694.6}]
} -result {0 1}

# the nearer code wins from either side: 582 x 34/33 = 599.6 mV, 618 x 32/33 = 599.3 mV
test nearest-code-above {582 mV trims up with code 5} -body {
    list [lindex [trim::nearest 582] 0] [percent 582]
} -result {5 0.061}

test nearest-code-below {618 mV trims down with code 3} -body {
    list [lindex [trim::nearest 618] 0] [percent 618]
} -result {3 0.121}

test nominal {615 mV at code 4 trims with code 3 to 0.606 %} -body {
    trim::nearest 615
} -match glob -result {3 0.606*}

test integer-level {a level given as an integer is not rounded} -body {
    percent 695
} -result 1.793

test garbled-level {a level that is not a number is refused} -body {
    trim::nearest 6x0
} -returnCodes error -result {trim: "6x0" is not a level in mV}

test negative-level {a negative level is refused} -body {
    trim::nearest -600
} -returnCodes error -result {trim: "-600" is not a level in mV}

test command-line {the script exits 1 when a level is out of range} -body {
    set status [catch {exec tclsh [file join $::testroot ref trim.tcl] 600 695} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {600 mV: code 4, 0.000 % from 600 mV}}
