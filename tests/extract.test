# tcltest suite: the kit extraction (sizing/extract.tcl) and the knee measurement
# (sizing/knee.tcl).  The extract- cases run the script on a stand-in ngspice that fails
# one run on purpose, and the last case runs ngspice on one device and compares it with
# the committed table.

package require tcltest
namespace import ::tcltest::*

set root $::testroot
set extract [file join $root sizing extract.tcl]
source $extract
source [file join $root sizing knee.tcl]
source [file join $root sizing icsize.tcl]
set scratch [file join $root build tests extract]
file delete -force $scratch
file mkdir $scratch

proc near {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

# A transfer sweep that follows equation (8) exactly, from IC = 1e-6 to 1e3, with
# |VGS| found by integrating d|VGS| = n UT sqrt(IC + 0.5 sqrt(IC) + 1) d(ln IC)
proc ekvsweep {i0 n w l {top 1e3}} {
    set ut [icsize::thermalvoltage 27]
    set aspect [expr {double($w) / $l}]
    set vgs {}
    set ids {}
    set voltage 0.2
    set step 0.01
    set lnic [expr {log(1e-6)}]
    while {$lnic <= log($top) + 1e-9} {
        set ic [expr {exp($lnic)}]
        lappend vgs $voltage
        lappend ids [expr {$ic * $i0 * $aspect}]
        set middle [expr {exp($lnic + $step / 2)}]
        set voltage [expr {$voltage + $n * $ut * sqrt($middle + 0.5 * sqrt($middle) + 1.0) * $step}]
        set lnic [expr {$lnic + $step}]
    }
    return [list $vgs $ids]
}

# The same sweep with gm/ID pulled down by a fraction over a band of IC
proc dentedsweep {i0 n w l iclow ichigh depth} {
    set ut [icsize::thermalvoltage 27]
    set aspect [expr {double($w) / $l}]
    set vgs {}
    set ids {}
    set voltage 0.2
    set step 0.01
    set lnic [expr {log(1e-6)}]
    while {$lnic <= log(1e3) + 1e-9} {
        set ic [expr {exp($lnic)}]
        lappend vgs $voltage
        lappend ids [expr {$ic * $i0 * $aspect}]
        set middle [expr {exp($lnic + $step / 2)}]
        set slope [expr {$n * $ut * sqrt($middle + 0.5 * sqrt($middle) + 1.0)}]
        if {$middle >= $iclow && $middle <= $ichigh} {
            set slope [expr {$slope / (1.0 - $depth)}]
        }
        set voltage [expr {$voltage + $slope * $step}]
        set lnic [expr {$lnic + $step}]
    }
    return [list $vgs $ids]
}

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# fit against sweeps of known I0 and n
test fit-recovers-nmos-like {a sweep of I0 0.63 uA and n 1.234 gives both back} -body {
    lassign [ekvsweep 0.63e-6 1.234 10 3] vgs ids
    lassign [fitrow $vgs $ids 10 3 [icsize::thermalvoltage 27]] i0 n worst
    list [near $i0 0.63e-6 0.005] [near $n 1.234 0.005] [expr {$worst < 0.5}]
} -result {1 1 1}

test fit-recovers-pmos-like {a sweep of I0 0.12 uA and n 1.6 at another W/L gives both back} -body {
    lassign [ekvsweep 0.12e-6 1.6 2 8] vgs ids
    lassign [fitrow $vgs $ids 2 8 [icsize::thermalvoltage 27]] i0 n worst
    list [near $i0 0.12e-6 0.005] [near $n 1.6 0.005] [expr {$worst < 0.5}]
} -result {1 1 1}

test fit-scale-is-per-square {the same sweep read as a device twice as wide halves I0} -body {
    lassign [ekvsweep 0.63e-6 1.234 10 3] vgs ids
    lassign [fitrow $vgs $ids 20 3 [icsize::thermalvoltage 27]] i0
    near $i0 0.315e-6 0.005
} -result 1

# the worst error is found wherever the dent sits
test fit-worst-dent-low {a 10 % dent in gm/ID at low IC shows in the worst error} -body {
    lassign [dentedsweep 0.63e-6 1.3 10 3 0.003 0.01 0.10] vgs ids
    lassign [fitrow $vgs $ids 10 3 [icsize::thermalvoltage 27]] i0 n worst
    expr {$worst > 5 && $worst < 15}
} -result 1

test fit-worst-dent-high {a 10 % dent in gm/ID at high IC shows in the worst error} -body {
    lassign [dentedsweep 0.63e-6 1.3 10 3 3 10 0.10] vgs ids
    lassign [fitrow $vgs $ids 10 3 [icsize::thermalvoltage 27]] i0 n worst
    expr {$worst > 5 && $worst < 15}
} -result 1

# the window's top, 10 uA a square: 10/3 squares at I0 = 0.63 uA reach it at IC = 15.87
test fit-window-top-just-reached {a sweep that ends just above the window's top fits} -body {
    lassign [ekvsweep 0.63e-6 1.234 10 3 16.5] vgs ids
    lassign [fitrow $vgs $ids 10 3 [icsize::thermalvoltage 27]] i0
    near $i0 0.63e-6 0.01
} -result 1

test fit-window-top-missed {a sweep that ends just below the window's top is refused} -body {
    lassign [ekvsweep 0.63e-6 1.234 10 3 15.7] vgs ids
    fitrow $vgs $ids 10 3 [icsize::thermalvoltage 27]
} -returnCodes error -match glob -result {the sweep stops below 1e-05 A a square*}

test fit-too-few-window-points {a coarse sweep with few points in the window is refused} -body {
    set vgs {}
    set ids {}
    foreach voltage {0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7} current {1e-12 1e-10 1e-8 1e-6 1e-5 4e-5 8e-5 1.2e-4 1.6e-4} {
        lappend vgs $voltage
        lappend ids $current
    }
    fitrow $vgs $ids 10 3 [icsize::thermalvoltage 27]
} -returnCodes error -result {fewer than 20 points of the sweep fall inside the fitting window}

test fit-not-ascending {a sweep whose VGS runs backwards is refused} -body {
    lassign [ekvsweep 0.63e-6 1.234 10 3] vgs ids
    fitrow [lreverse $vgs] [lreverse $ids] 10 3 [icsize::thermalvoltage 27]
} -returnCodes error -result {the sweep is not ascending in VGS}

test fit-zero-current {a sweep with a zero current is refused} -body {
    lassign [ekvsweep 0.63e-6 1.234 10 3] vgs ids
    fitrow $vgs [lreplace $ids 3 3 0.0] 10 3 [icsize::thermalvoltage 27]
} -returnCodes error -result {the sweep holds a current that is not positive}

test fit-short {a sweep of three points is refused} -body {
    fitrow {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 10 3 [icsize::thermalvoltage 27]
} -returnCodes error -result {the sweep has too few points}

# gate voltage for a current
test vgsfor-interpolates {the gate voltage for 1e-7 A between 1e-8 at 0.4 V and 1e-6 at 0.6 V is 0.5 V} -body {
    format %.6f [vgsfor {0.3 0.4 0.6 0.7} {1e-9 1e-8 1e-6 1e-5} 1e-7]
} -result 0.500000

test vgsfor-never-reached {a current above the sweep is refused} -body {
    vgsfor {0.3 0.4} {1e-9 1e-8} 1e-7
} -returnCodes error -result {the sweep never reaches 1e-07 A}

# sweep files
test readsweep-reads {a header and two rows of three columns} -body {
    writefile $scratch/good.txt " v-sweep vgs id1\n 0 0 1e-12\n 1e-3 1e-3 1.1e-12\n"
    readsweep $scratch/good.txt 3
} -result {{0 0 1e-12} {1e-3 1e-3 1.1e-12}}

test readsweep-missing {a missing file fails} -body {
    readsweep $scratch/none.txt 3
} -returnCodes error -match glob -result {no sweep data in *}

test readsweep-garbled {a row with a word in it fails} -body {
    writefile $scratch/garbled.txt " v-sweep vgs id1\n 0 0 1e-12\n 1e-3 nan? 1.1e-12\n"
    readsweep $scratch/garbled.txt 3
} -returnCodes error -match glob -result {*cannot read the line*}

test readsweep-columns {a row with a column missing fails} -body {
    writefile $scratch/short.txt " v-sweep vgs id1\n 0 0 1e-12\n 1e-3 1.1e-12\n"
    readsweep $scratch/short.txt 3
} -returnCodes error -match glob -result {*cannot read the line*}

test readsweep-empty {a file with a header only fails} -body {
    writefile $scratch/empty.txt " v-sweep vgs id1\n"
    readsweep $scratch/empty.txt 3
} -returnCodes error -match glob -result {*holds no sweep}

test readsweep-nan {a nan that ngspice can write is refused, though string is double takes it} -body {
    writefile $scratch/nan.txt " v-sweep vgs id1\n 0 0 1e-12\n 1e-3 1e-3 nan\n"
    readsweep $scratch/nan.txt 3
} -returnCodes error -match glob -result {*cannot read the line " 1e-3 1e-3 nan"}

test readsweep-inf {an infinite current is refused} -body {
    writefile $scratch/inf.txt " v-sweep vgs id1\n 0 0 1e-12\n 1e-3 1e-3 -Inf\n"
    readsweep $scratch/inf.txt 3
} -returnCodes error -match glob -result {*cannot read the line*}

test readsweep-exponent {a value with a signed exponent is read} -body {
    writefile $scratch/exponent.txt " v-sweep vgs id1\n 0 0 1.5E-12\n +2e-3 .002 -3.0e+01\n"
    readsweep $scratch/exponent.txt 3
} -result {{0 0 1.5E-12} {+2e-3 .002 -3.0e+01}}

# knee: 1 - exp(-VDS/UT) reaches 0.98 at UT ln 50 = 101.2 mV at 27 C
proc kneecurve {lambda {glitch {}}} {
    set ut [icsize::thermalvoltage 27]
    set vds {}
    set ids {}
    for {set k 1} {$k <= 1000} {incr k} {
        set voltage [expr {$k * 0.001}]
        set current [expr {2e-7 * (1.0 - exp(-$voltage / $ut)) * (1.0 + $lambda * $voltage)}]
        if {[dict exists $glitch $k]} {
            set current [expr {$current * [dict get $glitch $k]}]
        }
        lappend vds $voltage
        lappend ids $current
    }
    return [list $vds $ids]
}

test knee-hand-value {the knee of the ideal curve is UT ln 50 = 101.2 mV, the first 1 mV step above} -body {
    lassign [kneecurve 0.0] vds ids
    format %.3f [knee $vds $ids 0.4 0.9]
} -result 0.102

test knee-with-slope {a 5 %/V saturation slope leaves the knee where it was} -body {
    lassign [kneecurve 0.05] vds ids
    format %.3f [knee $vds $ids 0.4 0.9]
} -result 0.102

test knee-glitch-below {a point off the line below the knee does not move it} -body {
    lassign [kneecurve 0.0 {50 1.5}] vds ids
    format %.3f [knee $vds $ids 0.4 0.9]
} -result 0.102

test knee-glitch-above {a point 3 % off the line at 0.95 V moves the knee above it} -body {
    lassign [kneecurve 0.0 {950 0.97}] vds ids
    format %.3f [knee $vds $ids 0.4 0.9]
} -result 0.951

test knee-band-just-inside {a point 1.9 % off the line stays in the band} -body {
    lassign [kneecurve 0.0 {950 0.981}] vds ids
    format %.3f [knee $vds $ids 0.4 0.9]
} -result 0.102

test knee-band-just-past {a point 2.1 % off the line leaves the band} -body {
    lassign [kneecurve 0.0 {950 0.979}] vds ids
    format %.3f [knee $vds $ids 0.4 0.9]
} -result 0.951

test knee-unequal-lists {a current missing for one VDS fails} -body {
    knee {0.1 0.2 0.3} {1e-9 1e-9} 0.1 0.3
} -returnCodes error -match glob -result {knee: the sweep needs*}

test knee-garbled {a current that is not a number fails} -body {
    knee {0.1 0.2 0.3} {1e-9 x 1e-9} 0.1 0.3
} -returnCodes error -result {knee: the sweep holds a value that is not a number}

test knee-not-ascending {VDS running backwards fails} -body {
    knee {0.3 0.2 0.1} {1e-9 1e-9 1e-9} 0.1 0.3
} -returnCodes error -result {knee: VDS is not ascending}

test knee-empty-fit {a saturation region holding one point fails} -body {
    lassign [kneecurve 0.0] vds ids
    knee $vds $ids 0.4 0.4005
} -returnCodes error -result {knee: fewer than two points in the saturation region}

test knee-flat-from-start {a sweep already saturated at its first point fails} -body {
    knee {0.1 0.2 0.3 0.4} {1e-7 1e-7 1e-7 1e-7} 0.2 0.4
} -returnCodes error -match glob -result {knee: the sweep never leaves*}

# command line
proc runextract {args} {
    set status [catch {exec tclsh $::extract {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

test cli-unknown-device {an unknown device is refused} -body {
    runextract -dev nokit -out $scratch/x.tcl
} -result {1 {extract: unknown device nokit (the table holds nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt)}}

test cli-unknown-option {an unknown option is refused} -body {
    runextract -corner ss
} -result {1 {extract: unknown option -corner}}

test cli-missing-value {an option without its value is refused} -body {
    runextract -jobs
} -result {1 {extract: -jobs needs a value}}

test cli-jobs-zero {no jobs at a time is refused} -body {
    runextract -jobs 0
} -result {1 {extract: -jobs must be a whole number of at least 1}}

test cli-part-needs-out {a table of one device without -out is refused} -body {
    runextract -dev nfet_01v8
} -result {1 {extract: a table of some devices needs -out, so that it never replaces the whole table}}

# how a run ended
set refusedoutput {Circuit: * icsize load of nfet_01v8 units at ss
Checking parameters for BSIM 4.5 model xm1:nshort_model.41
Fatal: Pclm = -0.00432268 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
op simulation(s) aborted
Error: RHS "abs(i(vd))" invalid
dumal-done 
}

test outcome-done {a clean exit with the marker is done} -body {
    runoutcome {} "Circuit: * icsize load\ndumal-done 8.000000e-04\n"
} -result {done {}}

test outcome-refused {the models' Pclm refusal with exit status 1 is a refused unit} -body {
    runoutcome {CHILDSTATUS 4242 1} $refusedoutput
} -result {refused {Fatal: Pclm = -0.00432268 is not positive.}}

test outcome-error-then-refusal {an error line ahead of the refusal fails the run} -body {
    runoutcome {CHILDSTATUS 4242 1} "Error: unknown subckt\n$refusedoutput"
} -result {failed {Error: unknown subckt}}

test outcome-other-check {another parameter check of the models fails the run} -body {
    runoutcome {CHILDSTATUS 4242 1} "Fatal: Toxe = -1e-09 is not positive.\ndumal-done \n"
} -result {failed {Fatal: Toxe = -1e-09 is not positive.}}

test outcome-killed {a run killed after printing the refusal fails} -body {
    runoutcome {CHILDKILLED 4242 SIGSEGV {segmentation violation}} $refusedoutput
} -result {failed {ngspice was killed by SIGSEGV}}

test outcome-status {a non-zero exit without an error line fails, marker or not} -body {
    runoutcome {CHILDSTATUS 4242 2} "dumal-done\n"
} -result {failed {ngspice exited with status 2}}

test outcome-no-marker {a clean exit without the marker fails} -body {
    runoutcome {} "Doing analysis at TEMP = 27.000000\n"
} -result {failed {the run ended before its analysis finished}}

test outcome-marker-inside-line {the marker counts only at the start of a line} -body {
    runoutcome {} "echo dumal-done\n"
} -result {failed {the run ended before its analysis finished}}

test outcome-empty {a run that printed nothing fails} -body {
    runoutcome {} ""
} -result {failed {the run ended before its analysis finished}}

# output conductance: (1.02 - 1.00) / (0.1 V * 1.01) = 0.19802 /V
test gds-hand-value {two devices, each from its own column} -body {
    lmap ratio [gdsratios {{0.85 0.85 1.00e-7 2e-7} {0.9 0.9 1.01e-7 2e-7} {0.95 0.95 1.02e-7 2.001e-7}} 2] {format %.5f $ratio}
} -result {0.19802 0.00500}

test gds-flat {a current that does not rise with VDS is refused} -body {
    gdsratios {{0.85 0.85 1e-7} {0.9 0.9 1e-7} {0.95 0.95 1e-7}} 1
} -returnCodes error -result {gds/ID of device 1 is not positive}

test gds-zero-current {a zero current is refused} -body {
    gdsratios {{0.85 0.85 0.0} {0.9 0.9 1e-7} {0.95 0.95 1.1e-7}} 1
} -returnCodes error -result {the output sweep holds a current that is not positive}

test gds-zero-current-last {a zero current at the highest VDS is refused} -body {
    gdsratios {{0.85 0.85 1e-7} {0.9 0.9 1.05e-7} {0.95 0.95 0.0}} 1
} -returnCodes error -result {the output sweep holds a current that is not positive}

test gds-two-points {an output sweep of two drain voltages is refused} -body {
    gdsratios {{0.85 0.85 1e-7} {0.95 0.95 1.1e-7}} 1
} -returnCodes error -result {the output sweep holds 2 drain voltages, not three}

test gds-descending {an output sweep running down in VDS is refused} -body {
    gdsratios {{0.95 0.95 1.1e-7} {0.9 0.9 1.05e-7} {0.85 0.85 1e-7}} 1
} -returnCodes error -result {the output sweep is not ascending in VDS}

# extraction runs against the stand-in ngspice of tests/cases/extract, on nfet_01v8
set realspice [auto_execok ngspice]
set fakespice [file join $root tests cases extract ngspice.tcl]

# -out starts as one placeholder line, so that a failed run can be seen to leave it alone.
# With path "none" the PATH holds an empty folder only, and with "broken" an ngspice
# whose interpreter does not exist.
proc fakeextract {name fault {path fake}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder bin]
    set stand [file join $folder bin ngspice]
    set search "[file join $folder bin]:$::env(PATH)"
    switch -- $path {
        fake {
            writefile $stand "#!/bin/sh\nexec [info nameofexecutable] $::fakespice \"\$@\"\n"
            file attributes $stand -permissions 0755
        }
        broken {
            # alone on the PATH, because execvp goes on to the next folder on ENOENT
            writefile $stand "#!/nonexistent/sh\n"
            file attributes $stand -permissions 0755
            set search [file join $folder bin]
        }
        none {
            set search [file join $folder bin]
        }
    }
    set out [file join $folder table.tcl]
    writefile $out "placeholder\n"
    set saved $::env(PATH)
    try {
        set ::env(PATH) $search
        set ::env(DUMAL_FAKE_SPICE) $fault
        set ::env(DUMAL_REAL_NGSPICE) $::realspice
        set status [catch {exec [info nameofexecutable] $::extract -dev nfet_01v8 -out $out -work [file join $folder work] 2>@1} output]
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::env(DUMAL_FAKE_SPICE) ::env(DUMAL_REAL_NGSPICE)
    }
    set channel [open $out]
    set table [read $channel]
    close $channel
    return [list $status [split $output \n] $table]
}

# exit status, whether a line names the run and its reason, and whether -out was left alone
proc failedrun {result pattern} {
    lassign $result status lines table
    list $status [expr {[llength [lsearch -all -glob $lines "extract: $pattern"]] > 0}] [expr {$table eq "placeholder\n"}]
}

test extract-refused-unit {a unit the models refuse at ss is an unusable row and the table is written} -body {
    lassign [fakeextract refused {refuse ss 0.42 20}] status lines table
    set table [split $table \n]
    list $status [llength [lsearch -all $table "row nfet_01v8 *"]] [lsearch -all -inline $table "unusable *"]
} -result {0 10 {{unusable nfet_01v8 0.42 20 ss {Fatal: Pclm = -0.00432268 is not positive.}}}}

test extract-crashed-unit {a load run killed by SIGSEGV fails the extraction and is named} -body {
    failedrun [fakeextract crashed {crash ss 0.42 20}] "*/\[0-9]*_load_nfet_01v8_ss: ngspice was killed by SIGSEGV"
} -result {1 1 1}

test extract-error-unit {a load run that exits 1 with another error fails the extraction} -body {
    failedrun [fakeextract error {error ff 7 10}] "*/\[0-9]*_load_nfet_01v8_ff: Error: no such device or model name nshort_model.41"
} -result {1 1 1}

test extract-unfinished-load {a load run that stops before its marker fails the extraction} -body {
    failedrun [fakeextract unfinished {nodone tt}] "*/\[0-9]*_load_nfet_01v8_tt: the run ended before its analysis finished"
} -result {1 1 1}

test extract-garbled-sweep {a transfer sweep with a garbled line fails the extraction} -body {
    failedrun [fakeextract garbled {garbled}] "*/\[0-9]*_sweep_nfet_01v8: *cannot read the line*"
} -result {1 1 1}

test extract-sweep-no-fit {a tt sweep with no fit at one length fails the extraction} -body {
    failedrun [fakeextract nofit {nofit 20}] "*/\[0-9]*_sweep_nfet_01v8: no fit for nfet_01v8 at L = 20 um: the sweep stops below*"
} -result {1 1 1}

test extract-unfinished-gds {an output sweep that stops before its marker fails the extraction} -body {
    failedrun [fakeextract gds {gdsnone}] "*/\[0-9]*_gds_nfet_01v8: the run ended before its analysis finished"
} -result {1 1 1}

test extract-no-ngspice {no ngspice on the PATH fails before any run} -body {
    failedrun [fakeextract missing {} none] "ngspice is not on the PATH"
} -result {1 1 1}

test extract-broken-ngspice {an ngspice on the PATH that cannot run fails before any run} -body {
    failedrun [fakeextract broken {} broken] "cannot read the version of ngspice from \"ngspice -v\""
} -result {1 1 1}

# the committed table is what the extraction writes
proc tablelines {path device} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] in {row nofit unusable device} && [lindex $words 1] ne $device} {
            continue
        }
        lappend lines $line
    }
    close $channel
    return $lines
}

# Tolerances of a fresh row against the committed one. I0 and n are held to 0.5 %.
# gds/ID is the difference of two currents 0.1 V apart, which differ by only 0.7 to
# 2 % for nfet_01v8, so it carries up to 145 times their error. 1 % on it still holds
# the currents to 7e-5, seventy times the runs' reltol. The fit error is held to 0.5
# points, as much as a 0.5 % move of n shifts the fitted curve. Every other line,
# unusable marks and their messages among them, must match exactly.
set relative {-i0 0.005 -n 0.005 -gdsid 0.01}
set fitpoints 0.5

# A row checked with icsize's own option and number readers, every figure
# positive, and returned as written
proc rowfigures {line} {
    set words [regexp -inline -all {\S+} $line]
    if {[lindex $words 0] ne "row" || [llength $words] < 3 || [catch {
        set given [icsize::tableoptions row [lrange $words 3 end] {-i0 -n -gdsid -fiterr}]
        dict for {name value} $given {icsize::tablenumber $value $name 1}
    }]} {
        error "cannot read the row \"$line\""
    }
    return [list {*}[lrange $words 1 2] {*}$given]
}

# Differences of a fresh table from the committed one, one message each
proc tablediff {fresh committed} {
    if {[llength $fresh] != [llength $committed]} {
        return [list "the fresh table has [llength $fresh] lines and the committed one [llength $committed]"]
    }
    set differences {}
    foreach new $fresh old $committed {
        if {![string match "row *" $new] || ![string match "row *" $old]} {
            if {$new ne $old} {
                lappend differences "\"$new\" against \"$old\" committed"
            }
            continue
        }
        if {[catch {rowfigures $new} newfigures]} {
            lappend differences "fresh table: $newfigures"
            continue
        }
        if {[catch {rowfigures $old} oldfigures]} {
            lappend differences "committed table: $oldfigures"
            continue
        }
        set where "row [lrange $oldfigures 0 1]"
        if {[lrange $newfigures 0 1] ne [lrange $oldfigures 0 1]} {
            lappend differences "$where: the fresh row is for [lrange $newfigures 0 1]"
            continue
        }
        set newvalues [lrange $newfigures 2 end]
        set oldvalues [lrange $oldfigures 2 end]
        dict for {name limit} $::relative {
            set value [dict get $newvalues $name]
            set reference [dict get $oldvalues $name]
            set off [expr {abs($value / $reference - 1.0)}]
            if {$off > $limit} {
                lappend differences [format "%s: %s %s against %s committed, %.2f %% off, above %g %%" \
                    $where $name $value $reference [expr {100.0 * $off}] [expr {100.0 * $limit}]]
            }
        }
        set value [dict get $newvalues -fiterr]
        set reference [dict get $oldvalues -fiterr]
        if {abs($value - $reference) > $::fitpoints + 1e-9} {
            lappend differences "$where: -fiterr $value against $reference committed, more than $::fitpoints points apart"
        }
    }
    return $differences
}

set committedlines [tablelines [file join $root sizing kit sky130A.tcl] nfet_01v8]

# The committed nfet_01v8 lines with one figure of the L = 3 um row scaled, or moved
# by a step for the fit error
proc retouched {name change} {
    lmap line $::committedlines {
        if {[string match "row nfet_01v8 3 *" $line]} {
            set words [regexp -inline -all {\S+} $line]
            set index [expr {[lsearch -exact $words $name] + 1}]
            set value [lindex $words $index]
            if {$name eq "-fiterr"} {
                set value [format %.1f [expr {$value + $change}]]
            } else {
                set value [format %.4e [expr {$value * $change}]]
            }
            set line [join [lreplace $words $index $index $value]]
        }
        set line
    }
}

proc comparisons {name args} {
    lmap change $args {
        expr {[llength [tablediff [retouched $name $change] $::committedlines]] == 0 ? "pass" : "fail"}
    }
}

test tablediff-same {the committed lines match themselves} -body {
    list [llength $committedlines] [tablediff $committedlines $committedlines]
} -result {18 {}}

test tablediff-i0 {I0 0.51 % above or below fails, 0.49 % above or below passes} -body {
    comparisons -i0 1.0051 0.9949 1.0049 0.9951
} -result {fail fail pass pass}

test tablediff-n {n 0.51 % above or below fails, 0.49 % above or below passes} -body {
    comparisons -n 1.0051 0.9949 1.0049 0.9951
} -result {fail fail pass pass}

test tablediff-gdsid {gds/ID 1.01 % above or below fails, 0.99 % above or below passes} -body {
    comparisons -gdsid 1.0101 0.9899 1.0099 0.9901
} -result {fail fail pass pass}

test tablediff-fiterr {a fit error 0.6 points above or below fails, 0.5 points passes} -body {
    comparisons -fiterr 0.6 -0.6 0.5 -0.5
} -result {fail fail pass pass}

test tablediff-message {a figure past its tolerance is named with both values} -body {
    tablediff [retouched -i0 1.0051] $committedlines
} -result {{row nfet_01v8 3: -i0 1.0447e-06 against 1.0394e-06 committed, 0.51 % off, above 0.5 %}}

test tablediff-missing-row {a row missing from the fresh table fails} -body {
    tablediff [lsearch -all -inline -not $committedlines "row nfet_01v8 3 *"] $committedlines
} -result {{the fresh table has 17 lines and the committed one 18}}

test tablediff-garbled-row {a row with a figure that is no number fails} -body {
    set garbled [lmap line $committedlines {string map {"-n 1.4786" "-n 1.47x6"} $line}]
    tablediff $garbled $committedlines
} -match glob -result {{fresh table: cannot read the row "row nfet_01v8 3 -i0 1.0394e-06 -n 1.47x6 *}}

test tablediff-garbled-committed {a garbled committed row fails as well} -body {
    set garbled [lmap line $committedlines {string map {"-fiterr 9.2" "-fiterr nan"} $line}]
    tablediff $committedlines $garbled
} -match glob -result {{committed table: cannot read the row "row nfet_01v8 3 * -fiterr nan"}}

test tablediff-short-row {a row that lost its fit error fails} -body {
    set short [lmap line $committedlines {string map {" -fiterr 9.2" ""} $line}]
    tablediff $short $committedlines
} -match glob -result {{fresh table: cannot read the row "row nfet_01v8 3 * -gdsid 1.2286e-01"}}

test tablediff-other-length {a row for another length fails} -body {
    set moved [lmap line $committedlines {string map {"row nfet_01v8 3 " "row nfet_01v8 3.0 "} $line}]
    tablediff $moved $committedlines
} -result {{row nfet_01v8 3: the fresh row is for nfet_01v8 3.0}}

test tablediff-unusable {an unusable mark whose message differs by one digit fails} -body {
    set changed [lmap line $committedlines {string map {-0.00432268 -0.00432269} $line}]
    tablediff $changed $committedlines
} -result {{"unusable nfet_01v8 0.42 20 ss {Fatal: Pclm = -0.00432269 is not positive.}" against "unusable nfet_01v8 0.42 20 ss {Fatal: Pclm = -0.00432268 is not positive.}" committed}}

test tablediff-header {a bias line that differs fails} -body {
    set changed [lmap line $committedlines {string map {"-vds 0.9" "-vds 0.90"} $line}]
    llength [tablediff $changed $committedlines]
} -result 1

test regenerate-nfet {nfet_01v8 extracted again matches the committed table within its tolerances} -body {
    set out [file join $scratch nfet_01v8.tcl]
    exec tclsh $extract -dev nfet_01v8 -out $out -work [file join $scratch work] 2>@1
    set fresh [tablelines $out nfet_01v8]
    set differences [tablediff $fresh $committedlines]
    if {[llength $differences] > 0} {
        error "the fresh nfet_01v8 table differs:\n[join $differences \n]"
    }
    llength [lsearch -all $fresh "row nfet_01v8 *"]
} -result 10
