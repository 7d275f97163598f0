# The pair bench's measurement, run on a stand-in cell of known threshold offsets

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

proc bench {offseta offsetb args} {
    runbench pair.sp pair_standin.spice "offseta=$offseta offsetb=$offsetb" {offset_mv offset_abs_mv} {*}$args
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

test missing-cell {without the cell ngspice stops on the unknown subcircuit} -body {
    bench 0 0 -nocell
} -returnCodes error -result {pair.sp: ngspice exited with status 1: Error: unknown subckt: xdut da db da db 0 0 pair_nfet_01v8_w10_l3_abba_baab}

test figure-unit {a figure printed with its unit after the number fails} -body {
    bench 0.3m 0 -edit {echo "offset_mv = $&offset"} {{echo "offset_mv = $&offset mV"}}
} -returnCodes error -result {pair.sp: offset_mv is not a number: "0.3 mV"}

test figure-renamed {a deck that prints offset_abs_mv under another name fails} -body {
    bench 0.3m 0 -edit {echo "offset_abs_mv = $&offset_abs"} {{echo "abs_offset_mv = $&offset_abs"}}
} -returnCodes error -result {pair.sp: offset_abs_mv is missing from the output}
