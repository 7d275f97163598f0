# The mirror bench's measurement, run on a stand-in cell of known gains

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

proc bench {gainb gainc {withcell 1}} {
    runbench mirror.sp mirror_standin.spice "gainb=$gainb gainc=$gainc" {ratio_err_pct ratio_dev_pct} $withcell
}

test exact {equal currents give no error} -body {
    bench 1 1
} -result {ratio_err_pct 0.0000 ratio_dev_pct 0.0000}

test worst-b {B off by more than C, the worst is B's} -body {
    bench 1.02 0.99
} -result {ratio_err_pct 2.0000 ratio_dev_pct 2.0000}

test worst-c {C off by more than B, the worst is C's} -body {
    bench 0.99 1.02
} -result {ratio_err_pct 2.0000 ratio_dev_pct -1.0000}

test past-limit {an output 1.01 times its ratio reads just past the 1 % row} -body {
    dict get [bench 1 1.0101] ratio_err_pct
} -result 1.0100

test sense {a low B reads negative in ratio_dev_pct} -body {
    dict get [bench 0.97 1] ratio_dev_pct
} -result -3.0000

test missing-cell {without the cell the run fails and prints no figure} -body {
    bench 1 1 0
} -match regexp -result {^(ngspice failed|)$}
