# The pair bench's measurement, run on a stand-in cell of known threshold offsets

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

proc bench {offseta offsetb {withcell 1}} {
    runbench pair.sp pair_standin.spice "offseta=$offseta offsetb=$offsetb" {offset_mv offset_abs_mv} $withcell
}

test equal {equal sides give no offset} -body {
    bench 0 0
} -result {offset_mv 0.0000 offset_abs_mv 0.0000}

test a-high {A 0.3 mV above B reads positive} -body {
    bench 0.3m 0
} -result {offset_mv 0.3000 offset_abs_mv 0.3000}

test b-high {B 0.3 mV above A reads negative, with the same magnitude} -body {
    bench 0 0.3m
} -result {offset_mv -0.3000 offset_abs_mv 0.3000}

test past-limit {an offset of 0.501 mV reads just past the 0.5 mV row} -body {
    bench 0.1m 0.601m
} -result {offset_mv -0.5010 offset_abs_mv 0.5010}

test missing-cell {without the cell the run fails and prints no figure} -body {
    bench 0 0 0
} -match regexp -result {^(ngspice failed|)$}
