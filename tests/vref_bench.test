# The reference's op, tc and line benches, run on a stand-in of known level, slopes and trim step

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

# level in V, slope in 1/C, curve in 1/C2, line in V/V, step in V a code, load in ohm
proc standin {args} {
    set values [dict merge {level 0.6 slope 0 curve 0 line 0 step 0 rload 1e6} $args]
    return [join [lmap {name value} $values {string cat $name = $value}]]
}

proc op {code args} {
    runbench op.sp vref_standin.spice "code=$code [standin {*}$args]" {idd_ua vref_mv}
}

proc tc {args} {
    dict get [runbench tc.sp vref_standin.spice "code=4 [standin {*}$args]" {tc_ppm vmin_mv vmax_mv vcold_mv vhot_mv}] tc_ppm
}

proc line {vlo vhi args} {
    dict get [runbench line.sp vref_standin.spice "code=4 vlo=$vlo vhi=$vhi [standin {*}$args]" reg_mv_per_v] reg_mv_per_v
}

test op-level {VREF and the current of a 1 Mohm load at 1.8 V} -body {
    op 4
} -result {idd_ua 1.8000 vref_mv 600.0000}

test op-code-4 {code 4 drives TRIM2 alone} -body {
    dict get [op 4 step 0.01] vref_mv
} -result 640.0000

test op-code-1 {code 1 drives TRIM0 alone} -body {
    dict get [op 1 step 0.01] vref_mv
} -result 610.0000

test op-code-6 {code 6 drives TRIM1 and TRIM2} -body {
    dict get [op 6 step 0.01] vref_mv
} -result 660.0000

test op-code-7 {code 7 drives all three} -body {
    dict get [op 7 step 0.01] vref_mv
} -result 670.0000

test tc-rising {100 ppm/C rising reads 100} -body {
    tc slope 100e-6
} -result 100.0000

test tc-falling {100 ppm/C falling reads 100 too} -body {
    tc slope -100e-6
} -result 100.0000

test tc-past {a slope just past the 250 ppm/C row reads just past it} -body {
    tc slope 250.1e-6
} -result 250.1000

# a bow with its bottom at 27 C: the span is set by the 125 C end, 98^2 = 9604 C2
test tc-bow {a bow reads its full span over VREF at 27 C} -body {
    tc curve 1e-8
} -result 0.5821

test tc-ends {the coldest and hottest VREF are the span's ends} -body {
    dict get [runbench tc.sp vref_standin.spice "code=4 [standin slope 100e-6]" {tc_ppm vmin_mv vmax_mv vcold_mv vhot_mv}]
} -result {tc_ppm 100.0000 vmin_mv 595.9800 vmax_mv 605.8800 vcold_mv 595.9800 vhot_mv 605.8800}

# a falling slope puts the cold end on top, so the ends are not min and max here
test tc-ends-falling {the cold and hot ends follow the sense of the slope} -body {
    dict get [runbench tc.sp vref_standin.spice "code=4 [standin slope -100e-6]" {tc_ppm vmin_mv vmax_mv vcold_mv vhot_mv}]
} -result {tc_ppm 100.0000 vmin_mv 594.1200 vmax_mv 604.0200 vcold_mv 604.0200 vhot_mv 594.1200}

test line-rising {5 mV/V rising over 1.62 to 1.98 V} -body {
    line 1.62 1.98 line 0.005
} -result 5.0000

test line-falling {5 mV/V falling reads 5} -body {
    line 1.62 1.98 line -0.005
} -result 5.0000

test line-low-supply {the 1.4 V row's range reads the same slope} -body {
    line 1.4 1.98 line 0.005
} -result 5.0000

test line-past {a slope just past the 10 mV/V row reads just past it} -body {
    line 1.62 1.98 line 0.01001
} -result 10.0100

test missing-cell {without the cell ngspice stops} -body {
    dict get [runbench op.sp vref_standin.spice "code=4 [standin]" {idd_ua vref_mv} -nocell] vref_mv
} -returnCodes error -match glob -result {op.sp: ngspice exited with status 1: Error: unknown subckt: xdut *}

test missing-code {a run without the code parameter fails} -body {
    runbench op.sp vref_standin.spice [standin] {idd_ua vref_mv}
} -returnCodes error -match glob -result {op.sp: *}


# psr bench: the stand-in's VREF moves by line times the supply, so 20 log10(1/line) dB
proc psr {cload args} {
    dict get [runbench psr.sp vref_standin.spice "code=4 cload=$cload [standin {*}$args]" psr_db] psr_db
}

test psr-40 {1 % of the supply on VREF reads 40 dB} -body {
    psr 5p line 0.01
} -result 40.0000

test psr-falling {a falling supply slope reads the same rejection} -body {
    psr 5p line -0.01
} -result 40.0000

# 20 log10(1/0.0317) = 29.979 dB, just under the 30 dB row
test psr-past {a line of 0.0317 reads just under 30 dB} -body {
    psr 5p line 0.0317
} -result 29.9788

test psr-load {a larger load leaves an ideal source's rejection as it was} -body {
    psr 50p line 0.01
} -result 40.0000

test psr-missing-load {a run without the cload parameter fails} -body {
    runbench psr.sp vref_standin.spice "code=4 [standin line 0.01]" psr_db
} -returnCodes error -match glob -result {psr.sp: *}

# noise bench: a resistor alone is white, sqrt(4 k T R (500 kHz - 10 Hz)) at 300.15 K,
# 9.1042 uVrms for 10 kohm; with 100 pF across 1 Mohm it is near sqrt(k T / C), 6.43 uVrms
proc noise {rnoise cnoise} {
    dict get [runbench noise.sp noise_standin.spice "code=4 rnoise=$rnoise cnoise=$cnoise" vn_uvrms] vn_uvrms
}

# ngspice's constants put it 0.004 % under the hand figure
test noise-white {10 kohm integrates to 4 k T R times the band} -body {
    expr {abs([noise 10k 1e-18] - 9.1042) < 0.002}
} -result 1

test noise-square-root {100 times the resistance gives 10 times the noise} -body {
    expr {abs([noise 1meg 1e-18] - 91.042) < 0.02}
} -result 1

# 19.5 Mohm: sqrt(4 k T 19.5e6 x 499990) = 402.02 uVrms, just past the 400 uVrms row
test noise-past {19.5 Mohm reads just past 400 uVrms} -body {
    expr {[noise 19.5meg 1e-18] > 400}
} -result 1

test noise-capacitor {a 1.6 kHz pole leaves about kT/C} -body {
    expr {abs([noise 1meg 100p] - 6.43) < 0.05}
} -result 1

test noise-missing-cell {without the cell ngspice stops} -body {
    runbench noise.sp noise_standin.spice "code=4 rnoise=10k cnoise=1e-18" vn_uvrms -nocell
} -returnCodes error -match glob -result {noise.sp: *}

# trim bench on a stand-in whose levels are given code by code, in mV
proc trim {levels} {
    set params [lmap level $levels index {0 1 2 3 4 5 6 7} {string cat l$index = [expr {$level / 1e3}]}]
    runbench trim.sp trim_standin.spice [join $params] {min_step_mv max_step_mv trimmed_err_pct}
}

test trim-even {even 20 mV steps from 540 mV, and 600 mV itself at code 3} -body {
    trim {540 560 580 600 620 640 660 680}
} -result {min_step_mv 20.0000 max_step_mv 20.0000 trimmed_err_pct 0.0000}

test trim-small-first {the smallest step between codes 0 and 1 is found} -body {
    trim {550 555 580 600 620 640 660 680}
} -result {min_step_mv 5.0000 max_step_mv 25.0000 trimmed_err_pct 0.0000}

test trim-small-last {the smallest step between codes 6 and 7 is found} -body {
    trim {540 560 580 610 630 650 670 675}
} -result {min_step_mv 5.0000 max_step_mv 30.0000 trimmed_err_pct 1.6667}

# a decoder that swaps codes 3 and 4 shows as a negative step, which fails trim_monotonic
test trim-swapped {a level lower than the code below it reads a negative step} -body {
    dict get [trim {540 560 580 620 600 640 660 680}] min_step_mv
} -result -20.0000

# 590 mV is 1.6667 % low, 611 mV 1.8333 % high: the nearer one counts, from either side
test trim-nearest-below {the code just under 600 mV is the nearer} -body {
    dict get [trim {530 550 570 590 611 630 650 670}] trimmed_err_pct
} -result 1.6667

test trim-nearest-above {the code just over 600 mV is the nearer} -body {
    dict get [trim {529 549 569 589 610 630 650 670}] trimmed_err_pct
} -result 1.6667

# 589.6 mV is 1.7333 % from 600 mV, just past the 1.72 % row
test trim-past {a nearest level 1.73 % off reads just past the row} -body {
    dict get [trim {509.6 529.6 549.6 569.6 589.6 610.4 630 650}] trimmed_err_pct
} -result 1.7333

test trim-missing-cell {without the cell ngspice stops} -body {
    runbench trim.sp trim_standin.spice "l0=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0" min_step_mv -nocell
} -returnCodes error -match glob -result {trim.sp: *}

# load bench: 1 nA through rout lowers VREF by rout x 1 nA, and the tree reads rout
proc load {rout} {
    runbench load.sp load_standin.spice "rout=$rout" {drop_mv tree_c0_kohm tree_c7_kohm}
}

test load-drop {2 Mohm behind the pin falls 2 mV under 1 nA} -body {
    load 2meg
} -result {drop_mv 2.0000 tree_c0_kohm 2000.0000 tree_c7_kohm 2000.0000}

test load-past {5.01 Mohm falls just past the 5 mV row} -body {
    dict get [load 5.01meg] drop_mv
} -result 5.0100

test load-missing-cell {without the cell ngspice stops} -body {
    runbench load.sp load_standin.spice "rout=1meg" drop_mv -nocell
} -returnCodes error -match glob -result {load.sp: *}

test trim-small-first-large-last {smallest step first and largest last} -body {
    trim {550 555 575 595 615 635 655 685}
} -result {min_step_mv 5.0000 max_step_mv 30.0000 trimmed_err_pct 0.8333}

test trim-large-first-small-last {largest step first and smallest last} -body {
    trim {530 560 580 600 620 640 660 665}
} -result {min_step_mv 5.0000 max_step_mv 30.0000 trimmed_err_pct 0.0000}

test trim-best-code-0 {a die that trims with code 0} -body {
    dict get [trim {605 625 645 665 685 705 725 745}] trimmed_err_pct
} -result 0.8333

test trim-best-code-7 {a die that trims with code 7} -body {
    dict get [trim {455 475 495 515 535 555 575 595}] trimmed_err_pct
} -result 0.8333

test trim-missing-code {a stand-in without its code-7 level is refused} -body {
    runbench trim.sp trim_standin.spice "l0=0.54 l1=0.56 l2=0.58 l3=0.6 l4=0.62 l5=0.64 l6=0.66" min_step_mv
} -returnCodes error -match glob -result {trim.sp: *}
