# dum::resarray: refused inputs, series order, taps, centroids and the netlist

package require tcltest
namespace import ::tcltest::*
package require dumal
package require json
random seed 1

source [file join $::testroot tests primitives.tcl]
set scratch [file join $::testroot build tests resarray]
file delete -force $scratch

proc refused {args} {
    refusedcall dum::resarray {*}$args
}

proc build {args} {
    buildcall dum::resarray {*}$args
}

# Strings of a resistor subcircuit: every run of units between two port
# nodes, as "low high units" with the port names sorted, and the ports
proc strings {path} {
    set ports {}
    set units {}
    foreach line [split [readfile $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt {set ports [lrange $fields 2 end]}
            .ends {}
            x* {lappend units [lrange $fields 1 5]}
            default {error "unexpected line in $path: $line"}
        }
    }
    set onnode {}
    set index 0
    foreach unit $units {
        lassign $unit first second
        dict lappend onnode $first $index
        dict lappend onnode $second $index
        incr index
    }
    set runs {}
    set used {}
    set index 0
    foreach unit $units {
        if {[dict exists $used $index]} {
            incr index
            continue
        }
        # walk both ways to the port nodes
        dict set used $index 1
        set count 1
        set ends {}
        foreach start [lrange $unit 0 1] {
            set node $start
            set previous $index
            while {$node ni $ports} {
                set next [lsearch -inline -not -exact [dict get $onnode $node] $previous]
                if {$next eq "" || [llength [dict get $onnode $node]] != 2} {
                    error "node $node of $path is not inside one string"
                }
                dict set used $next 1
                incr count
                set node [lsearch -inline -not -exact [lrange [lindex $units $next] 0 1] $node]
                if {$node eq ""} {
                    set node [lindex $units $next 0]
                }
                set previous $next
            }
            lappend ends $node
        }
        lappend runs [list {*}[lsort $ends] $count [lrange $unit 2 end]]
        incr index
    }
    return [list $ports [lsort $runs]]
}

set user {-dev res_xhigh_po_0p35 -units 24 -groups {R1 R2 R3} -dummies 2 -taps R3:8}
set small {-dev res_xhigh_po_0p35 -units 4 -groups {A C} -l 2}

# refused inputs

test device-unknown {a made-up device is refused with the supported list} -body {
    refused -dev nokit -units 24 -groups {R1 R2 R3}
} -match glob -result {*unknown device "nokit", supported: res_xhigh_po_0p35, *, res_high_po_5p73}

test device-mos {a transistor is no resistor} -body {
    refused -dev nfet_01v8 -units 24 -groups {R1 R2 R3}
} -match glob -result {*unknown device "nfet_01v8", supported: res_xhigh_po_0p35*}

test units-missing {-units is required} -body {
    refused -dev res_xhigh_po_0p35 -groups {R1 R2 R3}
} -match glob -result {*-units is required}

test groups-missing {-groups is required} -body {
    refused -dev res_xhigh_po_0p35 -units 24
} -match glob -result {*-groups is required}

test units-zero {no units} -body {
    refused -dev res_xhigh_po_0p35 -units 0 -groups {R1}
} -match glob -result {*-units must be an integer of at least 1, got "0"}

test counts-short {counts that add up to fewer units} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R1:6 R2:10 R3:7}
} -match glob -result {*the group counts add up to 23 units, not the 24 of -units}

test counts-long {counts that add up to more units} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R1:6 R2:10 R3:9}
} -match glob -result {*the group counts add up to 25 units, not the 24 of -units}

test split-uneven {names alone must split the units evenly} -body {
    refused -dev res_xhigh_po_0p35 -units 25 -groups {R1 R2 R3}
} -match glob -result {*-units 25 does not split evenly into 3 groups*}

test counts-mixed {some groups with counts and some without} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R1:8 R2 R3}
} -match glob -result {*mixes names with and without counts}

test group-twice {a group named twice} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R1 R2 R1}
} -match glob -result {*group R1 is named twice in -groups "R1 R2 R1"}

test group-twice-counted {a group named twice with counts} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R1:8 R1:16}
} -match glob -result {*group R1 is named twice*}

test group-name {a group name with a dash} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R-1 R2 R3}
} -match glob -result {*group "R-1" must be a name of letters and digits*}

test group-tie {a group named after the tie port} -body {
    refused -dev res_xhigh_po_0p35 -units 4 -groups {A B}
} -match glob -result {*group name B is taken by the tie or the dummies, choose another}

test group-dummy {a group named after the dummies} -body {
    refused -dev res_xhigh_po_0p35 -units 4 -groups {dummy A}
} -match glob -result {*group name dummy is taken by the tie or the dummies, choose another}

test count-zero {a group of no units} -body {
    refused -dev res_xhigh_po_0p35 -units 24 -groups {R1:0 R2:12 R3:12}
} -match glob -result {*group R1 needs a count of at least 1, got "0"}

test tap-unknown {a tap on a group that is not there} -body {
    refused {*}$user -taps R4:8
} -match glob -result {*tap on unknown group R4, the groups are R1, R2, R3}

test tap-past-group {nine taps on a group of eight units} -body {
    refused {*}$user -taps R3:9
} -match glob -result {*9 taps on R3, which has only 8 units}

test tap-zero {a tap count of zero} -body {
    refused {*}$user -taps R3:0
} -match glob -result {*tap count of R3 must be an integer of at least 1, got "0"}

test tap-garbled {a tap without a count} -body {
    refused {*}$user -taps R3
} -match glob -result {*tap "R3" must be GROUP:COUNT*}

test length-text {a non-numeric length} -body {
    refused {*}$user -l ten
} -match glob -result {*-l must be a positive number of um, got "ten"}

test length-short {5 nm under the kit's shortest unit} -body {
    refused {*}$small -l 0.495
} -match glob -result {*-l 0.495 um is shorter than the kit's 0.5 um resistor unit}

test length-grid {a length off the 5 nm grid} -body {
    refused {*}$small -l 2.0001
} -match glob -result {*-l 2.0001 um is off the 5 nm grid}

test odd-counts {two groups of odd count cannot share a centroid in one row} -body {
    refused -dev res_xhigh_po_0p35 -units 6 -groups {A:3 C:3}
} -match glob -result {*groups A and C have odd counts*}

test guard-nwell {a resistor array sits on the substrate} -body {
    refused {*}$small -guard nwell
} -match glob -result {*a resistor array takes -guard pwell (or none), not "nwell"}

test dummies-negative {a negative dummy count} -body {
    refused {*}$small -dummies -1
} -match glob -result {*-dummies must be an integer of at least 0, got "-1"}

test option-unknown {an option the primitive does not have} -body {
    refused {*}$small -ratio {1 1}
} -match glob -result {*unknown option "-ratio"*}

# limits, at the limit

test length-shortest {the kit's shortest unit builds} -body {
    lassign [build {*}$small -l 0.5] dir cell
    list $cell [dict get [record $dir $cell] l_nm]
} -result {resarray_res_xhigh_po_0p35_l0p5_Ax2_Cx2 500}

test tap-whole-group {a tap after every unit of a group: its last tap is its high end} -body {
    lassign [build {*}$small -taps C:2] dir cell
    dict get [record $dir $cell] ports
} -result {A_P A_N C_N C_T1 C_T2 B}

test tap-part-group {taps on part of a group keep its high end} -body {
    lassign [build -dev res_xhigh_po_0p35 -units 8 -groups {A C} -l 2 -taps A:2] dir cell
    set record [record $dir $cell]
    list [dict get $record ports] [strings [file join $dir $cell.spice]]
} -result {{A_P A_N C_P C_N A_T1 A_T2 B} {{A_P A_N C_P C_N A_T1 A_T2 B} {{A_N A_T1 1 {B sky130_fd_pr__res_xhigh_po_0p35 l=2}} {A_P A_T2 2 {B sky130_fd_pr__res_xhigh_po_0p35 l=2}} {A_T1 A_T2 1 {B sky130_fd_pr__res_xhigh_po_0p35 l=2}} {B B 1 {B sky130_fd_pr__res_xhigh_po_0p35 l=2}} {B B 1 {B sky130_fd_pr__res_xhigh_po_0p35 l=2}} {C_N C_P 4 {B sky130_fd_pr__res_xhigh_po_0p35 l=2}}}}}

test odd-one {one odd group puts its extra unit in the middle} -body {
    lassign [build -dev res_xhigh_po_0p35 -units 5 -groups {A:3 C:2} -l 2 -dummies 0] dir cell
    slotrows [record $dir $cell]
} -result {{A C A C A}}

test odd-one-reversed {the odd group named second} -body {
    lassign [build -dev res_xhigh_po_0p35 -units 5 -groups {C:2 A:3} -l 2 -dummies 0] dir cell
    slotrows [record $dir $cell]
} -result {{C A A A C}}

test counts-explicit {counts of 6, 10 and 8 keep one centroid} -body {
    lassign [build -dev res_xhigh_po_0p35 -units 24 -groups {R1:6 R2:10 R3:8} -l 2] dir cell
    set record [record $dir $cell]
    set sums {}
    foreach slot [dict get $record slots] {
        dict lappend sums [dict get $slot group] [dict get $slot x_nm]
    }
    # each group's sum over its count, cross-multiplied against R1
    set r1 [tcl::mathop::+ {*}[dict get $sums R1]]
    lmap group {R2 R3} {
        expr {[tcl::mathop::+ {*}[dict get $sums $group]] * 6 == $r1 * [llength [dict get $sums $group]]}
    }
} -result {1 1}

test high-po {a res_high_po width builds with its own body} -body {
    lassign [build -dev res_high_po_0p69 -units 4 -groups {A C} -l 2] dir cell
    set record [record $dir $cell]
    list $cell [dict get $record device] [dict get $record w_nm] [dict get $record pitch_nm x]
} -result {resarray_res_high_po_0p69_l2_Ax2_Cx2 res_high_po_0p69 690 1170}

# the user's array

lassign [build {*}$user] userdir usercell

test user-name {the user's call names its cell after device, length, groups and taps} -body {
    set usercell
} -result resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8

test user-order {two dummies at each end, and R1 R2 R3 mirrored about the middle} -body {
    lindex [slotrows [record $userdir $usercell]] 0
} -result {dummy dummy R1 R2 R3 R1 R2 R3 R1 R2 R3 R1 R2 R3 R3 R2 R1 R3 R2 R1 R3 R2 R1 R3 R2 R1 dummy dummy}

test user-series {each string runs left to right from its N end} -body {
    # columns of each group read off the order above
    dict get [record $userdir $usercell] series
} -result {R1 {unit_0_2 unit_0_5 unit_0_8 unit_0_11 unit_0_16 unit_0_19 unit_0_22 unit_0_25} R2 {unit_0_3 unit_0_6 unit_0_9 unit_0_12 unit_0_15 unit_0_18 unit_0_21 unit_0_24} R3 {unit_0_4 unit_0_7 unit_0_10 unit_0_13 unit_0_14 unit_0_17 unit_0_20 unit_0_23}}

test user-taps {R3's units in the netlist, low end first, with the tap after each} -body {
    # unit k of R3 sits between tap k-1 (R3_N for the first) and tap k
    set lines {}
    foreach line [split [readfile [file join $userdir $usercell.spice]] \n] {
        if {[regexp {^X(unit_0_(4|7|10|13|14|17|20|23)) (\S+) (\S+) } $line -> instance column first second]} {
            lappend lines [list $instance [lsort [list $first $second]]]
        }
    }
    set lines
} -result {{unit_0_4 {R3_N R3_T1}} {unit_0_7 {R3_T1 R3_T2}} {unit_0_10 {R3_T2 R3_T3}} {unit_0_13 {R3_T3 R3_T4}} {unit_0_14 {R3_T4 R3_T5}} {unit_0_17 {R3_T5 R3_T6}} {unit_0_20 {R3_T6 R3_T7}} {unit_0_23 {R3_T7 R3_T8}}}

test user-centroids {every group's centroid on the middle column, 13.5 pitches of 830 nm} -body {
    set record [record $userdir $usercell]
    set sums {}
    foreach slot [dict get $record slots] {
        dict lappend sums [dict get $slot group] [dict get $slot x_nm]
    }
    # R1 columns 2 5 8 11 16 19 22 25 add up to 108, so 108 x 830 / 8 = 11205
    list [dict get $record pitch_nm x] \
        {*}[lmap group {R1 R2 R3} {expr {[tcl::mathop::+ {*}[dict get $sums $group]] / 8}}]
} -result {830 11205 11205 11205}

test user-ports {ports in the record's order, the ring on B} -body {
    set record [record $userdir $usercell]
    set guard [dict get $record guard]
    list [dict get $record ports] [dict get $guard kind] [dict get $guard tie]
} -result {{R1_P R1_N R2_P R2_N R3_N R3_T1 R3_T2 R3_T3 R3_T4 R3_T5 R3_T6 R3_T7 R3_T8 B} pwell B}

test user-netlist {the written netlist has the strings of the schematic written apart from it} -body {
    set written [strings [file join $userdir $usercell.spice]]
    set schematic [strings [file join $::testroot dumal schematic $usercell.spice]]
    list [expr {$written eq $schematic}] [lindex $written 0] [llength [lindex $written 1]]
} -result {1 {R1_P R1_N R2_P R2_N R3_N R3_T1 R3_T2 R3_T3 R3_T4 R3_T5 R3_T6 R3_T7 R3_T8 B} 14}

test user-netlist-mult {no instance line carries m=} -body {
    regexp -nocase {\sm\s*=} [readfile [file join $userdir $usercell.spice]]
} -result 0

test strings-garbled {the string reader refuses a netlist with a branch} -body {
    set path [file join $scratch branch.spice]
    set channel [open $path w]
    puts $channel ".subckt branch A B S\nX1 A n S r l=1\nX2 n B S r l=1\nX3 n B S r l=1\n.ends"
    close $channel
    catch {strings $path} message
    set message
} -match glob -result {node n of * is not inside one string}

test user-repeat {a second build of the same call writes the same files} -body {
    lassign [build {*}$user] dir cell
    set same {}
    foreach suffix {.spice .place.json} {
        lappend same [expr {[readfile [file join $dir $cell$suffix]] eq [readfile [file join $userdir $usercell$suffix]]}]
    }
    set same
} -result {1 1}

test outdir-kept {a call with -outdir leaves the default folder as it was} -body {
    build {*}$small
    set dum::outdir
} -result build/dumal

test placed-refused {a rebuild of an array that another loaded cell places is refused, naming it} -body {
    lassign [build {*}$small] dir cell
    placedin resarray_holder $cell
    try {
        refused {*}$small
    } finally {
        unplace resarray_holder
    }
} -match glob -result {dum::resarray: * is placed in resarray_holder, which Magic holds, so it cannot be drawn afresh}
