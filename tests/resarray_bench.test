# The resarray bench's measurement, run on a stand-in array of known unit values

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

# units in ohms, with R3 unit oddunit (from R3_N) oddohm high
proc bench {unit1 unit2 unit3 {oddunit 0} {oddohm 0} {names {ratio_err_pct tap_err_pct r1_r3_dev_pct}} args} {
    set params "unit1=$unit1 unit2=$unit2 unit3=$unit3 oddunit=$oddunit oddohm=$oddohm"
    runbench resarray.sp resarray_standin.spice $params $names {*}$args
}

test exact {equal units give no error} -body {
    bench 10k 10k 10k
} -result {ratio_err_pct 0.0000 tap_err_pct 0.0000 r1_r3_dev_pct 0.0000}

# 8 x unit in kohm
test resistances {group resistances in kohm} -body {
    bench 10.3k 9.7k 10k 0 0 {r1_kohm r2_kohm r3_kohm}
} -result {r1_kohm 82.4000 r2_kohm 77.6000 r3_kohm 80.0000}

# mean unit (10.3 + 10 + 10) / 3 = 10.1k, so R1 reads 10.3 / 10.1 - 1 = 1.9802 %
# against 0.9901 % for R2 and R3, and R1 / R3 = 10.3 / 10 - 1 = +3 %
test r1-high {R1 3 % high, worst ratio and positive R1 / R3} -body {
    bench 10.3k 10k 10k
} -result {ratio_err_pct 1.9802 tap_err_pct 0.0000 r1_r3_dev_pct 3.0000}

# R3 now reads the same 1.9802 %, and R1 / R3 = 10 / 10.3 - 1 = -2.9126 %
test r3-high {R3 3 % high, worst ratio and negative R1 / R3} -body {
    bench 10k 10k 10.3k
} -result {ratio_err_pct 1.9802 tap_err_pct 0.0000 r1_r3_dev_pct -2.9126}

# R2 reads the same 1.9802 % and is in neither the taps nor R1 / R3
test r2-high {R2 3 % high, ratio error only} -body {
    bench 10k 10.3k 10k
} -result {ratio_err_pct 1.9802 tap_err_pct 0.0000 r1_r3_dev_pct 0.0000}

# R3 unit 2 is 1k high, so R3 = 81k. A tap k below the odd unit reads -k x 1k / (8 x 81k)
# and one at or above it (8 - k) x 1k / (8 x 81k), so the worst is tap 2 at 6k / 648k = 0.9259 %
# (tap 1 only 0.1543 %). R3 reads (81 / 8) / (241 / 24) - 1 = 0.8299 % and
# R1 / R3 = 80 / 81 - 1 = -1.2346 %.
test tap-low {odd R3 unit near R3_N, worst at a low tap} -body {
    bench 10k 10k 10k 2 1k
} -result {ratio_err_pct 0.8299 tap_err_pct 0.9259 r1_r3_dev_pct -1.2346}

# With unit 7 1k high the worst is tap 6 at -6k / 648k (tap 7 only 1k / 648k).
test tap-high {odd R3 unit near R3_T8, worst at a high tap} -body {
    bench 10k 10k 10k 7 1k
} -result {ratio_err_pct 0.8299 tap_err_pct 0.9259 r1_r3_dev_pct -1.2346}

# mean unit (9.9499 + 10.0501 + 10) / 3 = 10k, so R1 and R2 read 0.0501 / 10 = 0.501 %
test ratio-past-limit {group 0.501 % off, just past the 0.5 % limit} -body {
    dict get [bench 9.9499k 10.0501k 10k] ratio_err_pct
} -result 0.5010

# unit 1 460.7 high, so tap 1 reads 7 x 460.7 / (8 x 80460.7) = 0.5010 %
test tap-past-limit {tap 0.501 % off, just past the 0.5 % limit} -body {
    dict get [bench 10k 10k 10k 1 460.7] tap_err_pct
} -result 0.5010

test missing-cell {without the cell ngspice stops on the unknown subcircuit} -body {
    bench 10k 10k 10k 0 0 {ratio_err_pct tap_err_pct r1_r3_dev_pct} -nocell
} -returnCodes error -result {resarray.sp: ngspice exited with status 1: Error: unknown subckt: xdut r1p r1n r2p r2n r3n t1 t2 t3 t4 t5 t6 t7 t8 0 resarray_res_xhigh_po_0p35_l10_r1x8_r2x8_r3x8_r3t8}

# R3 reads 0 ohm, so the deck divides by zero over the taps' span and in
# R1 / R3, and prints tap_err_pct and r1_r3_dev_pct with nothing after the =
test r3-shorted {a shorted R3 fails on the empty tap_err_pct} -body {
    runbench resarray.sp resarray_standin_r3_shorted.spice "" {ratio_err_pct tap_err_pct r1_r3_dev_pct}
} -returnCodes error -result {resarray.sp: tap_err_pct is not a number: "" (ngspice: Error: argument out of range for divide)}

test r3-shorted-dev {the shorted R3 leaves r1_r3_dev_pct empty as well} -body {
    runbench resarray.sp resarray_standin_r3_shorted.spice "" {r1_r3_dev_pct}
} -returnCodes error -result {resarray.sp: r1_r3_dev_pct is not a number: "" (ngspice: Error: argument out of range for divide)}

test figure-missing {a deck that leaves out the tap_err_pct line fails} -body {
    bench 10k 10k 10k 0 0 {ratio_err_pct tap_err_pct r1_r3_dev_pct} -edit {echo "tap_err_pct = $&tap_err"} {}
} -returnCodes error -result {resarray.sp: tap_err_pct is missing from the output}

# v(t9) does not exist, and ngspice goes on with the err of tap 8, so every figure
# still reads right and only the error line shows the slip
test tap-loop-past-t8 {an error line from ngspice fails the run though every figure is a number} -body {
    bench 10k 10k 10k 0 0 {ratio_err_pct tap_err_pct r1_r3_dev_pct} -edit {foreach k 2 3 4 5 6 7 8} {{foreach k 2 3 4 5 6 7 8 9}}
} -returnCodes error -result {resarray.sp: ngspice printed an error: Error: RHS "abs((v(t9) - v(r3n)) / span - 9 / 8)" invalid}
