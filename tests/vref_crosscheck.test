# Two figures of the reference schematic at tt, 27 C, 1.8 V and code 4 against estimates
# worked out apart from the sign-off: the mismatch spread and the output noise.

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]
source [file join $::testroot doc vref crosscheck_spread.tcl]
source [file join $::testroot doc vref crosscheck_noise.tcl]

set scratch [file join $::testroot build tests vref_crosscheck]

# vref_spread of the sign-off, 40 fixed-seed samples
set signoffspread 0.01535

# Groups from `tclsh doc/vref/crosscheck_spread.tcl SCRATCH`, every leaf included, as sigma of
# VREF in mV (VREF 619.55 mV, estimate 9.87 mV or 0.01593 of VREF):
#
#   M3 7.058, M10 3.690, M7 3.440, M11 3.255, M2 2.267, M1 2.248, M4 0.724, M5 0.442,
#   R3F 0.417, R1 0.384, M9 0.240, MCB 0.218, R2 0.216, M4C 0.183, M3C 0.182,
#   R3 below the tap 0.079 a unit, MB 0.075, M10C 0.073, M7C 0.068, M11C 0.057, M2C 0.042,
#   M6 0.017, M1C 0.012, M5C 0.011, M8 0.007, RB 0.004, M8's degeneration 0.001
#
# Every start-up and trim device, the three R3 units above the tap and the nulling resistor
# stay under 0.0001 mV, so the case below leaves the start-up and trim leaves out to save
# 48 of the 83 groups.
test spread-pelgrom {the Pelgrom sum of the device groups is within a factor of two of vref_spread} -body {
    lassign [crossspread::estimate [file join $scratch spread] {x_startup x_trim}] rows spread vref
    foreach row $rows {
        puts [format "  %-14s %3d units  sigma %10.4g  dVREF/dp %11.5g  %7.4f mV" {*}$row]
    }
    set ratio [expr {$spread / $signoffspread}]
    puts [format "  estimate %.5f, sign-off %.5f, ratio %.3f" $spread $signoffspread $ratio]
    expr {$ratio >= 0.5 && $ratio <= 2}
} -result 1

# the noise bench through signoff sim on a scratch copy of the project
proc benchnoise {} {
    global scratch
    set netlist [file join $::testroot build ref vref.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set project [file join $scratch project]
    file delete -force $project
    file mkdir [file join $project build ref]
    foreach folder {signoff benches} {
        file copy [file join $::testroot $folder] $project
    }
    file copy $netlist [file join $project build ref]
    set here [pwd]
    cd $project
    catch {exec signoff sim signoff/vref.toml noise --schematic --corner tt 2>@1} output
    cd $here
    if {![regexp -line {^noise tt .*vn_uvrms=(\S+)} $output -> value]} {
        error "noise bench gave no vn_uvrms: [lindex [split [string trim $output] \n] end]"
    }
    return $value
}

test noise-hand {the hand estimate of the output noise is within a factor of two of the noise bench} -body {
    set bench [benchnoise]
    lassign [crossnoise::estimate [crossnoise::figures [file join $scratch noise]]] terms total fp
    foreach term $terms {
        puts [format "  %-26s %7.1f uVrms" {*}$term]
    }
    set ratio [expr {$total / $bench}]
    puts [format "  estimate %.1f uVrms (pole %.1f kHz), bench %.1f uVrms, ratio %.3f" \
        $total [expr {$fp / 1e3}] $bench $ratio]
    expr {$ratio >= 0.5 && $ratio <= 2}
} -result 1

test garbled-deck {a deck ngspice cannot read fails the cross-check run} -body {
    crossrun [file join $scratch garbled] garbled.sp "garbled\nr1 a\n.end"
} -returnCodes error -match glob -result {garbled.sp failed: *}
