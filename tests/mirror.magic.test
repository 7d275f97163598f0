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

# split sources, port names, inner dummies and rows

test sources-unknown {a -sources letter that the pattern does not hold} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -sources AC
} -result {dum::mirror: -sources names group C, which is not in the pattern (its groups are A, B)}

test sources-twice {a -sources letter given twice} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -sources {B A B}
} -result {dum::mirror: -sources lists group B twice}

test sources-digit {a digit in -sources} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -sources A1
} -result {dum::mirror: -sources "A1" holds "1", give group letters (for example ACD or {A C D})}

test sources-lowercase {a lowercase letter in -sources} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -sources {A b}
} -result {dum::mirror: -sources "A b" holds "b", give group letters (for example ACD or {A C D})}

test sources-dummy {the inner dummy is no group for -sources} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern AB.BA -sources .
} -result {dum::mirror: -sources "." holds ".", give group letters (for example ACD or {A C D})}

test sources-unbalanced {-sources with an open brace} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -sources "\{A B"
} -result "dum::mirror: -sources \"\{A B\" is neither a word nor a list of letters"

test names-unbalanced {-names with an open brace} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names "1 \{3"
} -result "dum::mirror: -names \"1 \{3\" is not a list"

test pattern-unbalanced {-pattern with an open brace} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern "AB \{BA"
} -result "dum::mirror: -pattern \"AB \{BA\" is not a list of rows, give one letter per slot group (for example ABCCBA)"

test names-count-short {one name fewer than groups} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1 1} -pattern ABCCBA -names {1 3}
} -result {dum::mirror: -names has 2 entries but the pattern has 3 groups (A, B, C)}

test names-count-long {one name more than groups} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {1 3 5}
} -result {dum::mirror: -names has 3 entries but the pattern has 2 groups (A, B)}

test names-duplicate {two groups of one name} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1 1} -pattern ABCCBA -names {1 3 1}
} -result {dum::mirror: -names gives "1" to both group A and group C}

test names-characters {a name with an underscore} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {1 M_3}
} -result {dum::mirror: -names gives group B the name "M_3", which must hold only letters and digits}

test names-empty-two {the empty name where the pattern has two groups} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {{} 3}
} -result {dum::mirror: -names gives group A an empty name, which only a lone group can take}

test names-empty-split {the empty name of a lone group with a source of its own} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio 4 -pattern A -names {{}} -sources A
} -result {dum::mirror: -names gives group A an empty name and -sources a source of its own, whose port would be S like a shared source}

test names-case {names that differ only in case give ports that netlists read as one} -body {
    list [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {m M}] \
        [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {M m}]
} -result {{dum::mirror: -names gives the ports Dm and DM, which netlists read as one} {dum::mirror: -names gives the ports DM and Dm, which netlists read as one}}

test names-tie-letter {a group named B beside the tie B} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {A B} -sources B -guard pwell] dir cell
    list $cell [dict get [record $dir $cell] ports]
} -result {mirror_nfet_01v8_w1_l0p5_r11_ABBA_sB {DA DB G S SB B}}

test pattern-dummy-ratio {the inner dummy takes no -ratio entry} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1 1} -pattern AB.BA
} -result {dum::mirror: -ratio has 3 entries but the pattern has 2 groups (A, B)}

test pattern-dummies-only {a pattern of inner dummies alone} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio 1 -pattern {.. ..}
} -result {dum::mirror: -pattern ".. .." holds only inner dummies, give at least one group letter}

test pattern-dummy-centroid {the inner dummy keeps its slot in the centroid check} -body {
    # A B . B A puts A on 0 and 4, B on 1 and 3; A . B B A puts B on 2 and 3
    list [lindex [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern AB.BA] 1] \
        [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern A.BBA]
} -result {mirror_nfet_01v8_w1_l0p5_r11_ABxBA {dum::mirror: group B has its centroid at column 2.5, row 0 but group A has it at column 2, row 0 (use -force 1 to build it anyway)}}

test pattern-row-empty {an empty row} -body {
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AB {} BA}
} -result {dum::mirror: -pattern "" is an empty row, but besides . for an inner dummy it must hold only the letters A to Z}

test pattern-row-lengths {rows that come out at different lengths} -body {
    # with two units for each B, AB and BA are 3 slots and BAB is 5
    refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 2} -pattern {AB BA BAB}
} -result {dum::mirror: -pattern rows come out at 3, 3, 5 slots with -ratio {1 2}, all rows must be of one length (. is one slot)}

test pattern-rows-apart {groups on separate rows, in both orders} -body {
    list [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AA BB}] \
        [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {BB AA}]
} -result {{dum::mirror: group A is only in row 0 of rows 0 to 1, which puts its centroid on row 0 instead of 0.5 (use -force 1 to build it anyway)} {dum::mirror: group A is only in row 1 of rows 0 to 1, which puts its centroid on row 1 instead of 0.5 (use -force 1 to build it anyway)}}

test pattern-rows-x {rows whose x centroids differ, in both orders} -body {
    list [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AB AB}] \
        [refused -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {BA BA}]
} -result {{dum::mirror: group B has its centroid at column 1, row 0.5 but group A has it at column 0, row 0.5 (use -force 1 to build it anyway)} {dum::mirror: group A has its centroid at column 1, row 0.5 but group B has it at column 0, row 0.5 (use -force 1 to build it anyway)}}

test slots-inner-dummy {the inner dummy is a slot of its own between the groups} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 2} -pattern AB.BA -guard pwell] dir cell
    set record [record $dir $cell]
    list $cell [slotrows $record] [dict get $record groups] [dict get $record dummy_rows]
} -result {mirror_nfet_01v8_w1_l0p5_r12_ABxBA {{dummy A B B dummy B B A dummy}} {A 2 B 4} 0}

test slots-rows {two rows, the first the lowest, with a dummy row below and above} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AB. .BA} -guard pwell] dir cell
    set record [record $dir $cell]
    list $cell [slotrows $record] [dict get $record groups] [dict get $record dummies] [dict get $record dummy_rows]
} -result {mirror_nfet_01v8_w1_l0p5_r11_ABx_xBA {{dummy dummy dummy dummy dummy} {dummy A B dummy dummy} {dummy dummy B A dummy} {dummy dummy dummy dummy dummy}} {A 2 B 2} 1 1}

test slots-rows-dummies {-dummies 2 on two rows: two dummies at each row end and two dummy rows a side} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AB BA} -dummies 2] dir cell
    set rows [slotrows [record $dir $cell]]
    list [llength $rows] [lindex $rows 2] [lindex $rows 3] [lsort -unique [concat {*}[lrange $rows 0 1] {*}[lrange $rows 4 5]]]
} -result {6 {dummy dummy A B dummy dummy} {dummy dummy B A dummy dummy} dummy}

test rows-centroid-y {row centroids in the record, in nm} -body {
    # A on (1, 1) and (2, 2), B on (2, 1) and (1, 2) in slot columns and rows
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AB BA}] dir cell
    set record [record $dir $cell]
    set sums {}
    foreach slot [dict get $record slots] {
        if {[dict get $slot group] ne "dummy"} {
            dict lappend sums [dict get $slot group] [list [dict get $slot x_nm] [dict get $slot y_nm]]
        }
    }
    set pitch [list [dict get $record pitch_nm x] [dict get $record pitch_nm y]]
    set centres [dict map {group places} $sums {
        list [tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] [tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]]
    }]
    list [expr {[dict get $centres A] eq [dict get $centres B]}] \
        [expr {[lindex [dict get $centres A] 0] == 3 * [lindex $pitch 0]}] \
        [expr {[lindex [dict get $centres A] 1] == 3 * [lindex $pitch 1]}]
} -result {1 1 1}

set named {-dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1 1} -pattern ABCCBA -names {1 3 B} -sources CA -guard pwell}

test ports-split {drains in group order, G, the shared S, then the own sources in group order, B} -body {
    lassign [build {*}$named] dir cell
    list $cell [dict get [record $dir $cell] ports]
} -result {mirror_nfet_01v8_w1_l0p5_r111_ABCCBA_sAC_n1_3_B {D1 D3 DB G S S1 SB B}}

test ports-all-split {every group with its own source leaves no S} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {2 4} -sources AB] dir cell
    list $cell [dict get [record $dir $cell] ports]
} -result {mirror_nfet_01v8_w1_l0p5_r11_ABBA_sAB_n2_4 {D2 D4 G S2 S4 B}}

test ports-lone {a lone group of the empty name has the ports D and S} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio 4 -pattern A -names {{}}] dir cell
    set record [record $dir $cell]
    list $cell [dict get $record ports] [dict get $record names] [dict get $record sources] \
        [lindex [devices [file join $dir $cell.spice]] 1 end]
} -result {mirror_nfet_01v8_w1_l0p5_r4_A_n {D G S B} {A {}} {} {D G S B sky130_fd_pr__nfet_01v8 1.0 0.5}}

test netlist-split {each group's units on its own drain and on its source} -body {
    lassign [build {*}$named] dir cell
    lassign [devices [file join $dir $cell.spice]] ports found
    list $ports [lsort -unique $found] [llength $found]
} -result {{D1 D3 DB G S S1 SB B} {{B B B B sky130_fd_pr__nfet_01v8 1.0 0.5} {D1 G S1 B sky130_fd_pr__nfet_01v8 1.0 0.5} {D3 G S B sky130_fd_pr__nfet_01v8 1.0 0.5} {DB G SB B sky130_fd_pr__nfet_01v8 1.0 0.5}} 8}

test record-names {the record keeps its groups by letter and adds names and sources} -body {
    lassign [build {*}$named] dir cell
    set record [record $dir $cell]
    list [dict get $record groups] [dict get $record names] [dict get $record sources]
} -result {{A 2 B 2 C 2} {A 1 B 3 C B} {A C}}

test record-names-default {names and sources are written with their defaults} -body {
    set record [record $userdir $usercell]
    list [dict get $record names] [dict get $record sources]
} -result {{A A B B C C} {}}

test names-letters {names equal to the letters give the default cell} -body {
    lassign [build {*}$user -names {A B C}] dir cell
    set same {}
    foreach suffix {.spice .place.json} {
        lappend same [expr {[readfile [file join $dir $cell$suffix]] eq [readfile [file join $userdir $usercell$suffix]]}]
    }
    list $cell $same
} -result {mirror_pfet_01v8_w5_l3_r112_ABCCBA {1 1}}

test sources-order {-sources BA, AB and {A B} build one cell} -body {
    set cells {}
    set texts {}
    foreach sources {BA AB {A B}} {
        lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -names {7 2} -sources $sources] dir cell
        lappend cells $cell
        lappend texts [readfile [file join $dir $cell.spice]][readfile [file join $dir $cell.place.json]]
    }
    list [lsort -unique $cells] [llength [lsort -unique $texts]]
} -result {mirror_nfet_01v8_w1_l0p5_r11_ABBA_sAB_n7_2 1}

test names-distinct {the default names of calls that differ only in sources, names, dummies or rows} -body {
    set cells {}
    foreach extra {
        {-pattern ABBA}
        {-pattern ABBA -sources A}
        {-pattern ABBA -sources B}
        {-pattern ABBA -names {1 2}}
        {-pattern ABBA -names {12 3}}
        {-pattern ABBA -names {1 23}}
        {-pattern AB.BA}
        {-pattern {AB BA}}
        {-pattern {ABBA BAAB}}
        {-pattern {ABBA BAAB} -sources AB -names {1 2}}
    } {
        lappend cells [lindex [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} {*}$extra] 1]
    }
    list [llength [lsort -unique $cells]] $cells
} -result {10 {mirror_nfet_01v8_w1_l0p5_r11_ABBA mirror_nfet_01v8_w1_l0p5_r11_ABBA_sA mirror_nfet_01v8_w1_l0p5_r11_ABBA_sB mirror_nfet_01v8_w1_l0p5_r11_ABBA_n1_2 mirror_nfet_01v8_w1_l0p5_r11_ABBA_n12_3 mirror_nfet_01v8_w1_l0p5_r11_ABBA_n1_23 mirror_nfet_01v8_w1_l0p5_r11_ABxBA mirror_nfet_01v8_w1_l0p5_r11_AB_BA mirror_nfet_01v8_w1_l0p5_r11_ABBA_BAAB mirror_nfet_01v8_w1_l0p5_r11_ABBA_BAAB_sAB_n1_2}}

test name-given {-name still names a cell with split sources and rows} -body {
    lindex [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern {AB BA} -sources A -names {2 4} -name ref_scratch] 1
} -result ref_scratch

# The bus split beside an inner dummy, from the extraction of a flattened
# copy: the dummy's gate stays on B and its neighbours' gates on G.

# gate nodes of the extracted devices, left to right, and the port of each node
proc extracted {dir cell} {
    set here [pwd]
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    cd $dir
    try {
        extract no all
        extract all
    } finally {
        cd $here
    }
    set devices {}
    set ports {}
    set equivalent {}
    foreach line [split [readfile [file join $dir ${cell}_flat.ext]] \n] {
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        switch -- [lindex $words 0] {
            port {lappend ports [string trim [lindex $words 1] \"]}
            equiv {lappend equivalent [string map {\" {}} [lrange $words 1 2]]}
            device {
                set nodes [lmap word $words {
                    if {[string index $word 0] ne "\""} continue
                    string trim $word \"
                }]
                lappend devices [list [lindex $words 3] [lindex $nodes 1]]
            }
        }
    }
    cellname delete ${cell}_flat -noprompt
    set gates [lmap device [lsort -integer -index 0 $devices] {lindex $device 1}]
    return [list $gates [lsort $ports] $equivalent]
}

test bus-inner-dummy {no metal1 joins G to the tie through the inner dummy} -body {
    lassign [build -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern AB.BA -guard pwell] dir cell
    extracted $dir $cell
} -result {{B G G B G G B} {B DA DB G S} {}}

test bus-two-dummies {two inner dummies side by side, and a run of one unit} -body {
    lassign [build -dev pfet_01v8 -w 1 -l 0.5 -ratio {1 2} -pattern B..A..B -names {1 2} -guard nwell] dir cell
    extracted $dir $cell
} -result {{B G G B B G B B G G B} {B D1 D2 G S} {}}
