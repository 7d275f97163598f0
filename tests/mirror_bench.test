# The mirror bench's measurement, run on a stand-in cell of known gains

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

proc bench {gainb gainc args} {
    runbench mirror.sp mirror_standin.spice "gainb=$gainb gainc=$gainc" {ratio_err_pct ratio_dev_pct} {*}$args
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

test missing-cell {without the cell ngspice stops on the unknown subcircuit} -body {
    bench 1 1 -nocell
} -returnCodes error -result {mirror.sp: ngspice exited with status 1: Error: unknown subckt: xdut da db dc da vdd vdd mirror_pfet_01v8_w5_l3_r112_abccba}

# The deck divides by I(A), and ngspice prints the figure lines with nothing after the =
test zero-reference {a deck with no reference current fails on its empty figures} -body {
    bench 1 1 -edit {.param ibias=5u} {{.param ibias=0}}
} -returnCodes error -result {mirror.sp: ratio_err_pct is not a number: "" (ngspice: Error: argument out of range for divide)}

test figure-missing {a deck that leaves out the ratio_dev_pct line fails} -body {
    bench 1 1 -edit {echo "ratio_dev_pct = $&dev"} {}
} -returnCodes error -result {mirror.sp: ratio_dev_pct is missing from the output}

# B's error of 1 % printed under the worst's name after the worst of 2 %
test printed-twice {a figure printed twice with different values fails} -body {
    bench 0.99 1.02 -edit {echo "ratio_dev_pct = $&dev"} {{echo "ratio_dev_pct = $&dev"} {echo "ratio_err_pct = $&errb"}}
} -returnCodes error -result {mirror.sp: ratio_err_pct is printed 2 times with different values: 2, 1}

test printed-twice-same {a figure printed twice with the same value reads once} -body {
    bench 1 1 -edit {echo "ratio_dev_pct = $&dev"} {{echo "ratio_dev_pct = $&dev"} {echo "ratio_err_pct = $&errb"}}
} -result {ratio_err_pct 0.0000 ratio_dev_pct 0.0000}

test stale-edit {an edit whose line is not in the deck fails} -body {
    bench 1 1 -edit {.param ibias=6u} {{.param ibias=0}}
} -returnCodes error -result {mirror.sp: the edit wants exactly one line ".param ibias=6u" and found 0}

test no-ngspice {without ngspice on the PATH the run fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::testroot build tests nobin]
} -body {
    bench 1 1
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {mirror.sp: ngspice did not run: couldn't execute "ngspice": no such file or directory}

# values as ngspice 45 prints a NaN and an infinity
test figure-nan {a figure printed as -NAN fails} -body {
    benchfigures mirror.sp "ratio_err_pct = -NAN\nratio_dev_pct = 0" {ratio_err_pct ratio_dev_pct}
} -returnCodes error -result {mirror.sp: ratio_err_pct is not a number: "-NAN"}

test figure-inf {a figure printed as INF fails} -body {
    benchfigures mirror.sp "ratio_err_pct = 0\nratio_dev_pct = INF" {ratio_err_pct ratio_dev_pct}
} -returnCodes error -result {mirror.sp: ratio_dev_pct is not a number: "INF"}
