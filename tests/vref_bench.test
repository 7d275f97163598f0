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
