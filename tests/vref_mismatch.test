# Mismatch of the reference's matched group pairs: each leaf's Monte Carlo against its Pelgrom estimate

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot doc vref mismatch.tcl]

set scratch [file join $::testroot build tests vref_mismatch]
file delete -force $scratch
file mkdir $scratch

# The sigma of N samples scatters by about 1/sqrt(2 (N - 1)) of itself, 7.1 % at 100
# samples, so the band of 1.4 either way (mismatch::band) is 4.7 of those standard
# deviations and a factor of two would be 9.8. Seeds 1 to 100 give ratios of 1.24 (M11/M3),
# 1.06 (M10/M6), 1.05 (M4/M2), 1.07 (R1/R3) and 0.95 (R2/R3). M11/M3 sits nearest the band
# because these seeds draw M3's five units wider than the kit's sigma.
set samples 100

proc operatingpoint {} {
    global scratch
    if {![info exists ::operating]} {
        set ::operating [mismatch::operating [file join $scratch op]]
    }
    return $::operating
}

proc benchrun {bench} {
    global scratch samples
    if {![dict exists $::runs $bench]} {
        dict set ::runs $bench [mismatch::montecarlo [file join $scratch $bench] $bench $samples [operatingpoint]]
    }
    return [dict get $::runs $bench]
}
set runs {}

proc pelgromcase {pair} {
    lassign [dict get $mismatch::pairs $pair] bench figure
    set measured [dict get [benchrun $bench] $figure]
    set estimate [dict get [mismatch::pelgrom $pair [operatingpoint]] estimate]
    set ratio [mismatch::judge $pair $measured $estimate]
    puts [format "  %s: Monte Carlo %.4f, Pelgrom %.4f, ratio %.3f" $pair $measured $estimate $ratio]
    return 1
}

# Monte Carlo against Pelgrom
test m11-m3-pelgrom {sigma of (I11/I3)/(9/5) over 100 samples is within 1.4 either way of Pelgrom} -body {
    pelgromcase m11_m3
} -result 1

test m10-m6-pelgrom {sigma of (I10/I6)/(7/4) over 100 samples is within 1.4 either way of Pelgrom} -body {
    pelgromcase m10_m6
} -result 1

test m4-m2-pelgrom {sigma of VGS2 - VGS4 over 100 samples is within 1.4 either way of Pelgrom} -body {
    pelgromcase m4_m2
} -result 1

test r1-r3-pelgrom {sigma of R1/R3 over 100 samples is within 1.4 either way of Pelgrom} -body {
    pelgromcase r1_r3
} -result 1

test r2-r3-pelgrom {sigma of R2/R3 over 100 samples is within 1.4 either way of Pelgrom} -body {
    pelgromcase r2_r3
} -result 1

# band limits
test band-above {a Monte Carlo sigma just over 1.4 times the estimate fails} -body {
    mismatch::judge m11_m3 1.401 1.0
} -returnCodes error -result {m11_m3: Monte Carlo 1.401 against Pelgrom 1, ratio 1.401 outside 0.714 to 1.400}

test band-below {a Monte Carlo sigma just under the estimate over 1.4 fails} -body {
    mismatch::judge m11_m3 0.714 1.0
} -returnCodes error -result {m11_m3: Monte Carlo 0.714 against Pelgrom 1, ratio 0.714 outside 0.714 to 1.400}

test band-inside {ratios just inside both limits pass} -body {
    list [mismatch::judge m4_m2 1.399 1.0] [mismatch::judge m4_m2 0.715 1.0]
} -result {1.399 0.715}

# inputs
test netlist-missing {a netlist that does not exist fails before any run} -body {
    mismatch::compare [file join $scratch missing] 10 [file join $scratch nokit.spice]
} -returnCodes error -match glob -result {no */nokit.spice: run make ref first}

test netlist-units {a netlist whose M11 has a unit fewer than the bench's 9 fails} -body {
    set netlist [file join $scratch fewer.spice]
    set text [crossspread::readtext $mismatch::netlist]
    set channel [open $netlist w]
    puts $channel [regsub -line {^XM11_9 .*\n\+.*$} $text {}]
    close $channel
    mismatch::pelgrom m11_m3 [operatingpoint] $netlist
} -returnCodes error -match glob -result {*: M11 in ref_ptat_mirror has 8 units, the bench expects 9}

# A stand-in ngspice prints TEXT and exits with CODE.
proc fakerun {name text code} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder bin]
    set output [file join $folder output.txt]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    set stand [file join $folder bin ngspice]
    set channel [open $stand w]
    puts $channel "#!/bin/sh\ncat '$output'\nexit $code"
    close $channel
    file attributes $stand -permissions 0755
    set netlist [file join $folder standin.spice]
    close [open $netlist w]
    set saved $::env(PATH)
    set ::env(PATH) "[file join $folder bin]:$saved"
    try {
        mismatch::montecarlo [file join $folder run] ptat 10 {id_m3 71.558e-9} $netlist
    } finally {
        set ::env(PATH) $saved
    }
}

test output-good {the stand-in's well-formed output is read} -body {
    fakerun good "samples = 10\nratio_mean_pct = -0.1\nratio_sigma_pct = 1.95\n" 0
} -result {samples 10.0 ratio_sigma_pct 1.95}

test output-garbled {a sigma that is no number fails} -body {
    fakerun garbled "samples = 10\nratio_mean_pct = -0.1\nratio_sigma_pct = 1.9.5\n" 0
} -returnCodes error -result {mismatch_ptat.sp: ratio_sigma_pct is not a number: "1.9.5"}

test output-nan {a sigma printed as nan fails} -body {
    fakerun nan "samples = 10\nratio_mean_pct = nan\nratio_sigma_pct = nan\n" 0
} -returnCodes error -result {mismatch_ptat.sp: ratio_sigma_pct is not a number: "nan"}

test output-missing {an output without the sigma fails} -body {
    fakerun missing "samples = 10\nratio_mean_pct = -0.1\n" 0
} -returnCodes error -result {mismatch_ptat.sp: ratio_sigma_pct is missing from the output}

test output-twice {a sigma printed twice fails} -body {
    fakerun twice "samples = 10\nratio_sigma_pct = 1.95\nratio_sigma_pct = 1.95\n" 0
} -returnCodes error -result {mismatch_ptat.sp: ratio_sigma_pct is printed 2 times}

test output-samples {an output of fewer samples than asked fails} -body {
    fakerun fewer "samples = 9\nratio_mean_pct = -0.1\nratio_sigma_pct = 1.95\n" 0
} -returnCodes error -result {mismatch_ptat.sp: ran 9 samples, not 10}

test output-failed-samples {a run whose samples lost their operating point fails} -body {
    fakerun failed "error: 2 samples without an operating point\n" 1
} -returnCodes error -result {mismatch_ptat.sp failed: error: 2 samples without an operating point}

test output-error-line {an Error line fails the run even with the figures printed} -body {
    fakerun errorline "Error: unknown subckt: nokit\nsamples = 10\nratio_sigma_pct = 1.95\n" 0
} -returnCodes error -result {mismatch_ptat.sp failed: Error: unknown subckt: nokit}
