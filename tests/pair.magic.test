# dum::pair: refused inputs, rows, centroids and the netlist

package require tcltest
namespace import ::tcltest::*
package require dumal
package require json
random seed 1

source [file join $::testroot tests primitives.tcl]
set scratch [file join $::testroot build tests pair]
file delete -force $scratch

proc refused {args} {
    refusedcall dum::pair {*}$args
}

proc build {args} {
    buildcall dum::pair {*}$args
}

# small units keep the builds quick
set small {-dev nfet_01v8 -w 0.42 -l 0.15}
set user {-dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard pwell}

# refused inputs

test device-unknown {a made-up device is refused with the supported list} -body {
    refused -dev nokit -w 10 -l 3 -centroid {ABBA BAAB}
} -match glob -result {*unknown device "nokit", supported: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test centroid-missing {-centroid is required} -body {
    refused -dev nfet_01v8 -w 10 -l 3
} -match glob -result {*-centroid is required}

test centroid-letters {a row with other characters is refused} -body {
    refused {*}$small -centroid {ABBA ba-b}
} -match glob -result {*-centroid row "ba-b" must hold only the letters A to Z}

test rows-unequal {rows of unequal length are refused} -body {
    refused {*}$small -centroid {ABBA BAA}
} -match glob -result {*-centroid rows must have equal lengths, got 4, 3 (ABBA BAA)}

test rows-unequal-reversed {the longer row second} -body {
    refused {*}$small -centroid {ABB BAAB}
} -match glob -result {*-centroid rows must have equal lengths, got 3, 4 (ABB BAAB)}

test rows-missing-group {A only in the lower row pulls its centroid down} -body {
    # A sits on row 0 alone, B and C on rows 0 and 1: the common row is 0.5
    refused {*}$small -centroid {ABBA BCCB}
} -match glob -result {*group A is only in row 0 of rows 0 to 1, which puts its centroid on row 0 instead of 0.5 (use -force 1*}

test rows-missing-group-reversed {A only in the upper row pulls it up} -body {
    refused {*}$small -centroid {BCCB ABBA}
} -match glob -result {*group A is only in row 1 of rows 0 to 1, which puts its centroid on row 1 instead of 0.5*}

test rows-missing-group-centred {a group in the middle row alone keeps the common centroid} -body {
    lassign [build {*}$small -centroid {AAAA BBBB AAAA}] dir cell
    slotrows [record $dir $cell]
} -result {{dummy dummy dummy dummy dummy dummy} {dummy A A A A dummy} {dummy B B B B dummy} {dummy A A A A dummy} {dummy dummy dummy dummy dummy dummy}}

test centroid-off {B right of A in both rows is refused} -body {
    refused {*}$small -centroid {AABB AABB}
} -match glob -result {*group B has its centroid at column 2.5, row 0.5 but group A has it at column 0.5, row 0.5 (use -force 1*}

test centroid-off-reversed {the same with the groups met in the other order} -body {
    refused {*}$small -centroid {BBAA BBAA}
} -match glob -result {*group A has its centroid at column 2.5, row 0.5 but group B has it at column 0.5, row 0.5*}

test centroid-quarter {one unit exchanged leaves the centroids a quarter column apart} -body {
    # A on columns 0, 3, 1, 3 and B on 1, 2, 0, 2: 1.75 against 1.25
    refused {*}$small -centroid {ABBA BABA}
} -match glob -result {*group B has its centroid at column 1.25, row 0.5 but group A has it at column 1.75, row 0.5*}

test centroid-forced {-force 1 builds an off-centre array} -body {
    lassign [build {*}$small -centroid {AABB AABB} -force 1] dir cell
    lrange [slotrows [record $dir $cell]] 1 2
} -result {{dummy A A B B dummy} {dummy A A B B dummy}}

test force-value {-force takes 0 or 1} -body {
    refused {*}$small -centroid {ABBA BAAB} -force yes
} -match glob -result {*-force must be 0 or 1, got "yes"}

test groups-one {one group is no pair} -body {
    refused {*}$small -centroid {AAAA AAAA}
} -match glob -result {*has 1 group, a pair needs at least two}

test groups-limit {eight groups build and nine are refused} -body {
    set eight [catch {build {*}$small -centroid ABCDEFGHHGFEDCBA -dummies 0}]
    set nine [refused {*}$small -centroid ABCDEFGHIIHGFEDCBA]
    list $eight $nine
} -match glob -result {0 {*has 9 groups, at most 8 are supported}}

test guard-unknown {an unknown ring kind is refused} -body {
    refused -dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard deepnwell
} -match glob -result {*unknown -guard kind "deepnwell", expected one of none, nwell, pwell}

test guard-wrong {an NMOS array is refused a well ring} -body {
    refused -dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard nwell
} -match glob -result {*a nfet_01v8 array takes -guard pwell (or none), not nwell}

test dummies-negative {a negative dummy count is refused} -body {
    refused {*}$small -centroid {ABBA BAAB} -dummies -1
} -match glob -result {*-dummies must be an integer of at least 0, got "-1"}

test model-none {a size the kit has no model for is refused} -body {
    refused -dev nfet_01v8 -w 10 -l 25 -centroid {ABBA BAAB}
} -match glob -result {*the kit has no nfet_01v8 model for w 10 um, l 25 um*}

# smaller shapes

test one-row {a single row gets end dummies and no dummy rows} -body {
    lassign [build {*}$small -centroid ABBA -dummies 2] dir cell
    set record [record $dir $cell]
    list [slotrows $record] [dict get $record dummy_rows] [dict get $record pitch_nm y]
} -result {{{dummy dummy A B B A dummy dummy}} 0 0}

test dummy-rows {two dummies give two dummy rows above and below} -body {
    lassign [build {*}$small -centroid {AB BA} -dummies 2] dir cell
    set record [record $dir $cell]
    list [llength [slotrows $record]] [lindex [slotrows $record] 2] [dict get $record dummy_rows]
} -result {6 {dummy dummy A B dummy dummy} 2}

# the user's call

lassign [build {*}$user] userdir usercell
set userrecord [record $userdir $usercell]

test user-name {the default cell name carries device, size and rows} -body {
    set usercell
} -result pair_nfet_01v8_w10_l3_ABBA_BAAB

test user-files {the cell, its unit, netlist and record are written} -body {
    lsort [glob -directory $userdir -tails *]
} -match glob -result {pair_nfet_01v8_w10_l3_ABBA_BAAB.mag pair_nfet_01v8_w10_l3_ABBA_BAAB.place.json pair_nfet_01v8_w10_l3_ABBA_BAAB.spice sky130_fd_pr__nfet_01v8_*.mag}

test user-rows {a dummy row below and above, a dummy at each row end} -body {
    slotrows $userrecord
} -result {{dummy dummy dummy dummy dummy dummy} {dummy A B B A dummy} {dummy B A A B dummy} {dummy dummy dummy dummy dummy dummy}}

test user-pitch {pitches worked out from the 10/3 um unit} -body {
    # x: diffusion 3580 nm + 400 nm
    # y: tracks S, DA, DB and B below the diffusion edge at -5000 reach -8000,
    # gate tracks GA and GB above the gate contact at 5160 reach 6260, plus 300
    list [dict get $userrecord pitch_nm x] [dict get $userrecord pitch_nm y]
} -result {3980 14560}

test user-centroids {group centroids in integer nm} -body {
    # A on (1,1) (4,1) (2,2) (3,2) and B on (2,1) (3,1) (1,2) (4,2), column and row:
    # x = 10 x 3980 / 4 = 9950 for both, y = 6 x 14560 / 4 = 21840 for both
    set sums {}
    foreach slot [dict get $userrecord slots] {
        set group [dict get $slot group]
        if {$group eq "dummy"} {
            continue
        }
        dict lappend sums $group [list [dict get $slot x_nm] [dict get $slot y_nm]]
    }
    lmap group {A B} {
        set places [dict get $sums $group]
        list $group [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / 4}] \
            [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / 4}]
    }
} -result {{A 9950 21840} {B 9950 21840}}

test user-ring {the record holds a p-tap ring on B around every slot} -body {
    set guard [dict get $userrecord guard]
    lassign [dict get $guard inner_nm] x1 y1 x2 y2
    set inside 1
    foreach slot [dict get $userrecord slots] {
        set x [dict get $slot x_nm]
        set y [dict get $slot y_nm]
        if {$x - 1790 <= $x1 || $x + 1790 >= $x2 || $y - 5130 <= $y1 || $y + 5440 >= $y2} {
            set inside 0
        }
    }
    list [dict get $guard kind] [dict get $guard tie] $inside [dict get $userrecord ports]
} -result {pwell B 1 {DA DB GA GB S B}}

test user-netlist {the written netlist equals the schematic written apart from it} -body {
    set written [devices [file join $userdir $usercell.spice]]
    set schematic [devices [file join $::testroot dumal schematic $usercell.spice]]
    list [expr {$written eq $schematic}] [lindex $written 0] [llength [lindex $written 1]]
} -result {1 {DA DB GA GB S B} 24}

test user-netlist-mult {no instance line carries m=} -body {
    regexp -nocase {\sm\s*=} [readfile [file join $userdir $usercell.spice]]
} -result 0

test user-repeat {a second build of the same call writes the same files} -body {
    lassign [build {*}$user] dir cell
    lmap suffix {.spice .place.json} {
        expr {[readfile [file join $dir $cell$suffix]] eq [readfile [file join $userdir $usercell$suffix]]}
    }
} -result {1 1}
