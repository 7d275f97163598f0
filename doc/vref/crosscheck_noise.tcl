# Hand estimate of the output noise of the reference at tt, 27 C, 1.8 V and code 4, 10 Hz to 500 kHz.
# usage: tclsh doc/vref/crosscheck_noise.tcl SCRATCH   (after make ref; prints one line a term)
#
# Every drain is taken as a shot-noise source, 2 q ID, and every resistor as 4 k T R. The
# currents reach the tap through the PTAT core and the VGS loop, and VREF sees them on the
# tap's resistance to VSS (r_tap), filtered by that of the pin (r_out) with CV. The loop is
# taken as having high gain over the band, so M6, M8 and M8's degeneration are left out.
# Flicker noise is not worked out from the kit's parameters: it is taken from the simulated
# density at 10 Hz as a 1/f density over the band.

source [file join [file dirname [file normalize [info script]]] crosscheck_run.tcl]

namespace eval crossnoise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable boltzmann 1.380649e-23
    variable charge 1.602177e-19
    variable kelvin 300.15

    # CV, one 32x32 um MIM unit at the kit's 2 fF/um2
    variable cv 2.05e-12
    variable band {10.0 500e3}
}

# runs crosscheck_noise.sp in SCRATCH on the built netlist and returns its figures
proc crossnoise::figures {scratch} {
    variable root
    set netlist [file join $root build ref vref.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set channel [open [file join $root doc vref crosscheck_noise.sp]]
    set text [string map [list ../../build/ref/vref.spice $netlist] [read $channel]]
    close $channel
    set output [crossrun $scratch crosscheck_noise.sp $text]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The estimate from the deck's figures: {terms total_uvrms fp_hz}, where terms lists
# {name uvrms} sorted by size, each the term's own integral over the band.
proc crossnoise::estimate {figures} {
    variable boltzmann
    variable charge
    variable kelvin
    variable cv
    variable band
    dict with figures {}
    set fourkt [expr {4 * $boltzmann * $kelvin}]
    set shot [expr {2 * $charge}]

    # PTAT core: x = [g (i1 - i3 - i2) + i4 - gm4 vR1] / D is M4's current, and the mirrors
    # copy p = x - i3, M11 by gm11/gm3 and M5 by gm5/gm3
    set g [expr {$gm_m4 / $gm_m2}]
    set d [expr {1 + $gm_m4 * $r1_ohm - $g}]
    set copy11 [expr {$gm_m11 / $gm_m3}]
    set copy5 [expr {$gm_m5 / $gm_m3}]

    # VGS loop: I7 = VGS9 / R2, M10 copies M7's gate by gm10/gm7, and M5's current reaches
    # VGS9 through 1/gm9
    set copy10 [expr {$gm_m10 / $gm_m7}]
    set loop [expr {$copy10 / ($gm_m9 * $r2_ohm)}]
    set ptat [expr {$copy11 + $copy5 * $loop}]

    # current densities at the top of the string, A^2/Hz
    set sources [list \
        M3 [expr {($ptat * (1 + $g / $d)) ** 2 * $shot * $id_m3}] \
        M1 [expr {($ptat * $g / $d) ** 2 * $shot * $id_m1}] \
        M2 [expr {($ptat * $g / $d) ** 2 * $shot * $id_m2}] \
        M4 [expr {($ptat / $d) ** 2 * $shot * $id_m4}] \
        R1 [expr {($ptat * $gm_m4 / $d) ** 2 * $fourkt * $r1_ohm}] \
        M11 [expr {$shot * $id_m11}] \
        M10 [expr {$shot * $id_m10}] \
        M7 [expr {$copy10 ** 2 * $shot * $id_m7}] \
        R2 [expr {$copy10 ** 2 * $fourkt / $r2_ohm}] \
        M5 [expr {$loop ** 2 * $shot * $id_m5}] \
        M9 [expr {$loop ** 2 * $shot * $id_m9}]]

    # one pole at the pin, from its resistance and CV
    set rout [expr {($vref_mv - $vref_load_mv) * 1e-3 / 1e-9}]
    set fp [expr {1 / (2 * acos(-1) * $rout * $cv)}]
    lassign $band low high
    set width [expr {$fp * (atan($high / $fp) - atan($low / $fp))}]

    set terms {}
    set white 0.0
    foreach {name density} $sources {
        set density [expr {$density * $r_tap_ohm ** 2}]
        set white [expr {$white + $density}]
        lappend terms [list $name [expr {sqrt($density * $width) * 1e6}]]
    }
    set density [expr {$fourkt * $rout}]
    set white [expr {$white + $density}]
    lappend terms [list "tap and tree resistance" [expr {sqrt($density * $width) * 1e6}]]

    # flicker: what the 10 Hz density holds beyond the white, falling as 1/f
    set flicker [expr {max($density_10hz ** 2 - $white, 0.0) * $low}]
    set shape [expr {log($high / $low) - 0.5 * log((1 + ($high / $fp) ** 2) / (1 + ($low / $fp) ** 2))}]
    lappend terms [list "flicker (10 Hz density)" [expr {sqrt($flicker * $shape) * 1e6}]]

    set total [expr {sqrt($white * $width + $flicker * $shape) * 1e6}]
    return [list [lsort -real -decreasing -index 1 $terms] $total $fp]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/vref/crosscheck_noise.tcl SCRATCH"
        exit 1
    }
    lassign [crossnoise::estimate [crossnoise::figures [file normalize [lindex $argv 0]]]] terms total fp
    foreach term $terms {
        puts [format "%-26s %8.1f uVrms" {*}$term]
    }
    puts [format "total %.1f uVrms, pole %.1f kHz" $total [expr {$fp / 1e3}]]
}
