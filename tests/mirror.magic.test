# dum::mirror: refused inputs, slot order, centroids and the netlist

package require tcltest
namespace import ::tcltest::*
package require dumal
package require json
random seed 1

source [file join $::testroot tests primitives.tcl]
set scratch [file join $::testroot build tests mirror]
file delete -force $scratch

proc refused {args} {
    refusedcall dum::mirror {*}$args
}

proc build {args} {
    buildcall dum::mirror {*}$args
}

set user {-dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell}

# refused inputs

test device-unknown {a made-up device is refused with the supported list} -body {
    refused -dev nokit -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*unknown device "nokit", supported: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test width-missing {-w is required} -body {
    refused -dev pfet_01v8 -l 3 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*-w is required}

test width-text {a non-numeric -w is refused} -body {
    refused -dev pfet_01v8 -w five -l 3 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*-w must be a positive number of um, got "five"}

test length-missing {-l is required} -body {
    refused -dev pfet_01v8 -w 5 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*-l is required}

test length-text {a non-numeric -l is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3u -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*-l must be a positive number of um, got "3u"}

test length-negative {a negative -l is refused} -body {
    refused -dev pfet_01v8 -w 5 -l -3 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*-l must be a positive number*}

test width-offgrid {a width off the 5 nm grid is refused} -body {
    refused -dev pfet_01v8 -w 5.003 -l 3 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*-w 5.003 um is off the 5 nm grid}

test model-short {pfet_01v8_lvt has no model under 0.35 um} -body {
    refused -dev pfet_01v8_lvt -w 5 -l 0.15 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*the kit has no pfet_01v8_lvt model for w 5 um, l 0.15 um*}

test model-long {no model at 25 um length} -body {
    refused -dev nfet_01v8 -w 5 -l 25 -ratio {1 1 2} -pattern ABCCBA
} -match glob -result {*the kit has no nfet_01v8 model for w 5 um, l 25 um (its models cover l from 0.15 to under 20.2 um*}

test model-edges {sizes on each side of the kit's outer bin edges} -body {
    set results {}
    foreach {device w l} {
        pfet_01v8_lvt 5 0.35    pfet_01v8_lvt 5 0.345
        pfet_01v8 0.42 3        pfet_01v8 0.415 3
        nfet_01v8 5 20.195      nfet_01v8 5 20.2
        nfet_01v8_lvt 1009.995 3 nfet_01v8_lvt 1010 3
    } {
        lappend results [catch {dum::checkmodel test $device \
            [expr {round($w * 1000)}] [expr {round($l * 1000)}]}]
    }
    set results
} -result {0 1 0 1 0 1 0 1}

test ratio-length {-ratio must have one entry per group} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1} -pattern ABCCBA
} -match glob -result {*-ratio has 2 entries but the pattern has 3 groups (A, B, C)}

test ratio-zero {a ratio entry of zero is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 0 2} -pattern ABCCBA
} -match glob -result {*-ratio entries must be positive integers, got "0" for group B}

test pattern-empty {an empty pattern is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern {}
} -match glob -result {*-pattern is empty*}

test pattern-letters {a pattern with other characters is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern AB-CCBA
} -match glob -result {*must hold only the letters A to Z}

test pattern-offcentre {one unit moved a slot off the common centroid is refused} -body {
    # B A C C C C B A: B sits on columns 0 and 6 (centroid 3), A on 1 and 7 (4)
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern BACCBA
} -match glob -result {*group A has its centroid at column 4, row 0 but group B has it at column 3, row 0 (use -force 1*}

test pattern-offcentre-reversed {the same test with the groups met in the other order} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCAB
} -match glob -result {*group B has its centroid at column 4, row 0 but group A has it at column 3, row 0*}

test pattern-forced {-force 1 builds an off-centre pattern} -body {
    lassign [build -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern BACCBA -force 1] dir cell
    lmap slot [dict get [record $dir $cell] slots] {dict get $slot group}
} -result {dummy B A C C C C B A dummy}

test groups-limit {eight groups build and nine are refused} -body {
    set eight [catch {build -dev nfet_01v8 -w 1 -l 1 -ratio {1 1 1 1 1 1 1 1} -pattern ABCDEFGHHGFEDCBA}]
    set nine [refused -dev nfet_01v8 -w 1 -l 1 -ratio {1 1 1 1 1 1 1 1 1} -pattern ABCDEFGHIIHGFEDCBA]
    list $eight $nine
} -match glob -result {0 {*has 9 groups, at most 8 are supported}}

test dummies-negative {a negative dummy count is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies -1
} -match glob -result {*-dummies must be an integer of at least 0, got "-1"}

test guard-unknown {an unknown ring kind is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -guard deepnwell
} -match glob -result {*unknown -guard kind "deepnwell", expected one of none, nwell, pwell}

test guard-wrong {a PMOS array is refused a substrate ring} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -guard pwell
} -match glob -result {*a pfet_01v8 array takes -guard nwell (or none), not pwell}

test option-unknown {an unknown option is refused} -body {
    refused -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -fingers 2
} -match glob -result {*unknown option "-fingers"*}

# the user's call

set built [build {*}$user]
lassign $built userdir usercell

test user-name {the default cell name carries device, size, ratio and pattern} -body {
    set usercell
} -result mirror_pfet_01v8_w5_l3_r112_ABCCBA

test user-files {the cell, its unit, netlist and record are written} -body {
    lsort [glob -directory $userdir -tails *]
} -match glob -result {mirror_pfet_01v8_w5_l3_r112_ABCCBA.mag mirror_pfet_01v8_w5_l3_r112_ABCCBA.place.json mirror_pfet_01v8_w5_l3_r112_ABCCBA.spice sky130_fd_pr__pfet_01v8_*.mag}

test user-expansion {ABCCBA with 1 1 2 and one dummy a side} -body {
    lmap slot [dict get [record $userdir $usercell] slots] {dict get $slot group}
} -result {dummy A B C C C C B A dummy}

test user-centroids {group centroids in integer nm, worked out from a 3980 nm pitch} -body {
    # A on columns 1 and 8: (3980 + 31840) / 2 = 17910
    # B on columns 2 and 7: (7960 + 27860) / 2 = 17910
    # C on columns 3 to 6: (11940 + 15920 + 19900 + 23880) / 4 = 17910
    set record [record $userdir $usercell]
    set sums {}
    foreach slot [dict get $record slots] {
        dict lappend sums [dict get $slot group] [dict get $slot x_nm]
    }
    list [dict get $record pitch_nm x] \
        [lsort -integer [dict get $sums A]] [lsort -integer [dict get $sums B]] \
        [lsort -integer [dict get $sums C]] \
        [expr {[tcl::mathop::+ {*}[dict get $sums A]] / 2}] \
        [expr {[tcl::mathop::+ {*}[dict get $sums B]] / 2}] \
        [expr {[tcl::mathop::+ {*}[dict get $sums C]] / 4}]
} -result {3980 {3980 31840} {7960 27860} {11940 15920 19900 23880} 17910 17910 17910}

test user-ring {the record holds an n-tap ring on B around every slot} -body {
    set record [record $userdir $usercell]
    set guard [dict get $record guard]
    lassign [dict get $guard inner_nm] x1 y1 x2 y2
    set inside 1
    foreach slot [dict get $record slots] {
        set x [dict get $slot x_nm]
        if {$x - 1790 <= $x1 || $x + 1790 >= $x2} {
            set inside 0
        }
    }
    list [dict get $guard kind] [dict get $guard tie] $inside [dict get $record ports]
} -result {nwell B 1 {DA DB DC G S B}}

test user-netlist {the written netlist equals the schematic written apart from it} -body {
    set written [devices [file join $userdir $usercell.spice]]
    set schematic [devices [file join $::testroot dumal schematic $usercell.spice]]
    list [expr {$written eq $schematic}] [lindex $written 0] [llength [lindex $written 1]]
} -result {1 {DA DB DC G S B} 10}

test other-netlists {the other signed-off mirrors match their schematics} -body {
    set results {}
    foreach call {
        {-dev nfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -guard pwell}
        {-dev pfet_01v8_lvt -w 2 -l 0.35 -ratio {1 1} -pattern ABBA -guard nwell}
        {-dev nfet_01v8_lvt -w 0.42 -l 0.15 -ratio {1 2} -pattern ABBA -dummies 2 -guard pwell}
    } {
        lassign [build {*}$call] dir cell
        set written [devices [file join $dir $cell.spice]]
        set schematic [devices [file join $::testroot dumal schematic $cell.spice]]
        lappend results [expr {$written eq $schematic}]
    }
    set results
} -result {1 1 1}

test user-netlist-mult {no instance line carries m=} -body {
    regexp -nocase {\sm\s*=} [readfile [file join $userdir $usercell.spice]]
} -result 0

test user-repeat {a second build of the same call writes the same files} -body {
    lassign [build {*}$user] dir cell
    set same {}
    foreach suffix {.spice .place.json} {
        lappend same [expr {[readfile [file join $dir $cell$suffix]] eq [readfile [file join $userdir $usercell$suffix]]}]
    }
    set same
} -result {1 1}

test kitsizes-current {the committed size table is what its generator writes} -body {
    set fresh [file join $scratch kitsizes.tcl]
    exec tclsh [file join $::testroot dumal kitsizes_gen.tcl] $fresh
    expr {[readfile $fresh] eq [readfile [file join $::testroot dumal kitsizes.tcl]]}
} -result 1


test outdir-kept {a call with -outdir leaves the default folder as it was} -body {
    build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern AB -force 1
    set dum::outdir
} -result build/dumal

test placed-refused {a rebuild of a cell that another loaded cell places is refused, naming it} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA] dir cell
    placedin mirror_holder $cell
    try {
        refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA
    } finally {
        unplace mirror_holder
    }
} -result {dum::mirror: mirror_nfet_01v8_w1_l0p5_r11_ABBA is placed in mirror_holder, which Magic holds, so it cannot be drawn afresh}

test placed-released {once its parent is gone the cell builds again} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA] dir cell
    placedin mirror_holder $cell
    unplace mirror_holder
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA] again
    file exists [file join $again $cell.mag]
} -result 1
