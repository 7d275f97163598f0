# checkpat on the signed-off cells, a worked record, and copies edited in Magic

package require tcltest
namespace import ::tcltest::*
package require dumal
package require json
package require json::write
random seed 1

source [file join $::testroot tests primitives.tcl]
set scratch [file join $::testroot build tests checkpat]
file delete -force $scratch
file mkdir $scratch
set magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set script [file join $::testroot checkpat checkpat.tcl]
set expectdir [file join $::testroot tests cases expect]
set casedir [file join $::testroot tests cases checkpat]
set user mirror_pfet_01v8_w5_l3_r112_ABCCBA
set small mirror_nfet_01v8_lvt_w0p42_l0p15_r12_ABBA
set pair pair_nfet_01v8_w10_l3_ABBA_BAAB
set resistors resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run checkpat from inside the scratch folder, so that its own scratch
# files stay there. Returns the exit code and the failed proofs as
# "proof: reason", after checking that the last line lists exactly those.
proc checkpat {cell dir {expect {}}} {
    global magic script expectdir scratch output notrun
    if {$expect eq ""} {
        set expect $expectdir
    }
    set here [pwd]
    cd $scratch
    try {
        set status [catch {exec {*}$magic $script $cell -dir [file normalize $dir] \
            -expect [file normalize $expect] < /dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : $error}]
    }
    # scratch folders are named in the results by their place under the suite's scratch
    set output [string map [list [file normalize $scratch]/ {}] $output]
    set output [lsearch -all -inline -glob [split $output \n] {checkpat: *}]
    set failures [lmap line [lsearch -all -inline -glob $output {checkpat: failed *}] {
        string range $line [string length "checkpat: failed "] end
    }]
    set notrun [lmap line [lsearch -all -inline -glob $output {checkpat: not run *}] {
        string range $line [string length "checkpat: not run "] end
    }]
    set disagreement [verdict $failures $notrun [lindex $output end]]
    if {$disagreement ne ""} {
        return [list $code $disagreement]
    }
    return [list $code $failures]
}

# The last line must be PASS after no failure, or FAIL with the failed
# proofs and those not run, each named once. Returns how it differs.
proc verdict {failures notrun last} {
    set failed {}
    foreach failure $failures {
        set proof [lindex [split $failure :] 0]
        if {$proof ni $failed} {
            lappend failed $proof
        }
    }
    set skipped {}
    foreach line $notrun {
        set proof [lindex [split $line :] 0]
        if {$proof ni $failed && $proof ni $skipped} {
            lappend skipped $proof
        }
    }
    if {[llength $failed] == 0 && [llength $skipped] == 0} {
        set expected "checkpat: PASS"
    } else {
        set expected "checkpat: FAIL [join $failed {, }]"
        if {[llength $skipped] > 0} {
            append expected "; not run: [join $skipped {, }]"
        }
    }
    if {$last ne $expected} {
        return "the last line is \"$last\", not \"$expected\""
    }
    return ""
}

# the "group X: ..." lines of the last run
proc centroids {} {
    global output
    return [lsearch -all -inline -glob $output {checkpat: group *}]
}

# the calls that dumal/cells.tcl signs off, built into one folder
proc signedoff {} {
    set text [readfile [file join $::testroot dumal cells.tcl]]
    return [lmap {-> call} [regexp -all -inline {\[(dum::(?:mirror|pair|resarray|guard) [^\]]*)\]} $text] {set call}]
}

# a guard call names the cell of the call before it as $wrapped, and only
# the guard cell is signed off
set cells [file join $scratch cells]
set built {}
set wrapped {}
foreach call [signedoff] {
    set cell [{*}[subst -nocommands -nobackslashes $call] -outdir $cells]
    if {[string match dum::guard* $call]} {
        set built [lsearch -all -inline -not -exact $built $wrapped]
    }
    lappend built $cell
    set wrapped $cell
}

# the user's mirror built without its -guard option
set noring [file join $scratch noring]
dum::mirror {*}[dict remove [lrange [lindex [signedoff] 0] 1 end] -guard] -outdir $noring

# A copy of a built cell with its units, for editing
proc variant {name cell} {
    global scratch cells
    set dir [file join $scratch $name]
    file mkdir $dir
    foreach path [concat [glob -directory $cells $cell.*] [glob -directory $cells sky130_fd_pr__*.mag]] {
        file copy $path $dir
    }
    return $dir
}

# Edit a copied layout in its own Magic process, with internal units of 5 nm
proc editcopy {dir cell body} {
    global magic
    set path [file join $dir edit.tcl]
    writefile $path [string map [list @DIR@ [list $dir] @CELL@ [list $cell] @BODY@ $body] {
        if {[catch {
            cd @DIR@
            # a cell this suite built is still open, and locked, in the suite's own Magic
            locking disable
            load @CELL@ -silent
            snap internal
            # findlabel needs a box to move
            select top cell
            @BODY@
            save @CELL@
        } message]} {
            puts stderr "edit: $message"
            exit 1
        }
        exit 0
    }]
    exec {*}$magic $path < /dev/null 2>@1
}

proc writerecord {dir cell record} {
    set fields {}
    dict for {key value} $record {
        switch -- $key {
            cell - primitive - device - wrapped {
                set value [json::write string $value]
            }
            pitch_nm - groups - taps {
                set value [json::write object {*}$value]
            }
            ports {
                set value [json::write array {*}[lmap port $value {json::write string $port}]]
            }
            slots {
                set value [json::write array {*}[lmap slot $value {
                    json::write object {*}[dict map {name field} $slot {
                        expr {$name in {group instance} ? [json::write string $field] : $field}
                    }]
                }]]
            }
            series {
                set value [json::write object {*}[dict map {name field} $value {
                    json::write array {*}[lmap instance $field {json::write string $instance}]
                }]]
            }
            guard {
                set value [json::write object {*}[dict map {name field} $value {
                    expr {$name in {kind tie} ? [json::write string $field] : [json::write array {*}$field]}
                }]]
            }
        }
        lappend fields $key $value
    }
    writefile [file join $dir $cell.place.json] "[json::write object {*}$fields]\n"
}

proc slotof {record instance} {
    foreach slot [dict get $record slots] {
        if {[dict get $slot instance] eq $instance} {
            return $slot
        }
    }
    error "no slot $instance"
}

# Move units in the layout and the record alike, in 5 nm steps
proc moveunits {dir cell moves} {
    set body {}
    set record [record $dir $cell]
    foreach {instance direction steps} $moves {
        append body "select cell $instance\nmove $direction $steps\n"
        set slots {}
        foreach slot [dict get $record slots] {
            if {[dict get $slot instance] eq $instance} {
                switch -- $direction {
                    right {dict incr slot x_nm [expr {5 * $steps}]}
                    left {dict incr slot x_nm [expr {-5 * $steps}]}
                    up {dict incr slot y_nm [expr {5 * $steps}]}
                    down {dict incr slot y_nm [expr {-5 * $steps}]}
                }
            }
            lappend slots $slot
        }
        dict set record slots $slots
    }
    editcopy $dir $cell $body
    writerecord $dir $cell $record
}

# Delete units from the layout and the record alike
proc dropunits {dir cell instances} {
    set body {}
    foreach instance $instances {
        append body "select cell $instance\ndelete\n"
    }
    editcopy $dir $cell $body
    set record [record $dir $cell]
    dict set record slots [lmap slot [dict get $record slots] {
        if {[dict get $slot instance] in $instances} continue
        set slot
    }]
    writerecord $dir $cell $record
}

# A copy of the expectation folder with one file replaced
proc expectation {name cell text} {
    global scratch expectdir
    set dir [file join $scratch $name-expect]
    file mkdir $dir
    foreach path [glob -directory $expectdir *.tcl] {
        file copy -force $path $dir
    }
    writefile [file join $dir $cell.tcl] $text
    return $dir
}

# ring sides in internal units, from the build's record
proc ringbox {dir cell} {
    set guard [dict get [record $dir $cell] guard]
    return [lmap value [concat [dict get $guard outer_nm] [dict get $guard inner_nm]] {expr {$value / 5}}]
}

# clean cells

test signedoff-pass {every cell that dumal/cells.tcl builds passes} -body {
    set failing {}
    foreach cell $built {
        set result [checkpat $cell $cells]
        if {$result ne {0 {}}} {
            lappend failing $cell $result
        }
    }
    list [expr {[llength $built] >= 7}] $failing
} -result {1 {}}

test signedoff-listed {make checkpat runs on every cell that dumal/cells.tcl signs off} -body {
    regexp {CHECKPAT_CELLS = \\\n((?:\t\S+(?: \\)?\n)+)} [readfile [file join $::testroot Makefile]] -> listed
    list [lsort [regexp -all -inline {\S+} [string map {\\ {}} $listed]]] [lsort $built]
} -match regexp -result {^\{(.+)\} \{\1\}$}

test resarray-centroids {the user's resistor array prints its groups on the middle column} -body {
    # 28 columns of 830 nm, so the middle is 13.5 x 830 = 11205
    checkpat $resistors $cells
    list [centroids] [lindex $output end]
} -result {{{checkpat: group R1: 8 units, centroid x 11205 nm, y 0 nm} {checkpat: group R2: 8 units, centroid x 11205 nm, y 0 nm} {checkpat: group R3: 8 units, centroid x 11205 nm, y 0 nm}} {checkpat: PASS}}

test user-centroids {the user's mirror prints its groups at the middle of the row} -body {
    # pitch 3980 nm, A on columns 1 and 8, B on 2 and 7, C on 3 to 6: all at 4.5 x 3980 = 17910
    checkpat $user $cells
    centroids
} -result {{checkpat: group A: 2 units, centroid x 17910 nm, y 0 nm} {checkpat: group B: 2 units, centroid x 17910 nm, y 0 nm} {checkpat: group C: 4 units, centroid x 17910 nm, y 0 nm}}

test pair-centroids {the pair prints its groups at the middle of the array} -body {
    checkpat $pair $cells
    list [centroids] [lindex $output end]
} -match regexp -result {^\{\{checkpat: group A: 4 units, centroid x (\d+) nm, y (\d+) nm\} \{checkpat: group B: 4 units, centroid x \1 nm, y \2 nm\}\} \{checkpat: PASS\}$}

test worked-record {centroids of the worked record in tests/cases/checkpat} -body {
    # Rows 0 and 3 and columns 0 and 3 are dummies, the pitch is 1480 nm by 5560 nm.
    # A on (1480, 5560) and (2960, 11120): x (1480 + 2960) / 2 = 2220, y (5560 + 11120) / 2 = 8340
    # B on (2960, 5560) and (1480, 11120): x 2220, y 8340
    # The ring's edges in the record are those the build of this call records.
    set dir [file join $scratch worked]
    dum::pair -dev nfet_01v8 -w 1 -l 0.5 -centroid {AB BA} -guard pwell -name checkpat_worked -outdir $dir
    file copy -force [file join $casedir checkpat_worked.place.json] $dir
    list {*}[checkpat checkpat_worked $dir $casedir] [centroids]
} -result {0 {} {{checkpat: group A: 2 units, centroid x 2220 nm, y 8340 nm} {checkpat: group B: 2 units, centroid x 2220 nm, y 8340 nm}}}

# one grid step past each limit

test step-x {one A unit 5 nm to the right moves A's centroid by 2.5 nm} -body {
    set dir [variant step-x $user]
    moveunits $dir $user {unit_0_1 right 1}
    checkpat $user $dir
} -result {1 {{centroids: the group centroids do not coincide: A at x 17912.5, y 0, B at x 17910, y 0, C at x 17910, y 0 (nm)}}}

test step-x-symmetric {both A units 5 nm towards each other keep A's centroid} -body {
    set dir [variant step-x-symmetric $user]
    moveunits $dir $user {unit_0_1 right 1 unit_0_8 left 1}
    checkpat $user $dir
} -result {0 {}}

test step-y {one B unit 5 nm up moves B's centroid by 2.5 nm} -body {
    set dir [variant step-y $user]
    moveunits $dir $user {unit_0_2 up 1}
    checkpat $user $dir
} -result {1 {{centroids: the group centroids do not coincide: A at x 17910, y 0, B at x 17910, y 2.5, C at x 17910, y 0 (nm)}}}

test step-y-symmetric {one B unit up and the other down keep B's centroid} -body {
    set dir [variant step-y-symmetric $user]
    moveunits $dir $user {unit_0_2 up 1 unit_0_7 down 1}
    checkpat $user $dir
} -result {0 {}}

test step-unrecorded {a unit 5 nm off its recorded place} -body {
    set dir [variant step-unrecorded $user]
    editcopy $dir $user {select cell unit_0_3; move left 1}
    checkpat $user $dir
} -result {1 {{units: unit_0_3 has its channel centre at x 11935 nm, y 0 nm, which the record would give as 11935, 0, but it says 11940, 0}}}

test dummies-exact {two dummies at each end against an expectation of two} -body {
    checkpat $small $cells
} -result {0 {}}

test dummies-left-short {one dummy at the left end against an expectation of two} -body {
    set dir [variant dummies-left-short $small]
    dropunits $dir $small unit_0_0
    checkpat $small $dir
} -result {1 {{dummies: row 0 has 1 dummy at its left end, at least 2 expected}}}

test dummies-right-short {one dummy at the right end against an expectation of two} -body {
    set dir [variant dummies-right-short $small]
    dropunits $dir $small unit_0_9
    checkpat $small $dir
} -result {1 {{dummies: row 0 has 1 dummy at its right end, at least 2 expected}}}

test dummies-house-rule {no dummy at the right end where the expectation is silent} -body {
    set dir [variant dummies-house-rule $user]
    dropunits $dir $user unit_0_9
    set expect [expectation dummies-house-rule $user "group A 2\ngroup B 2\ngroup C 4\nring nwell B\n"]
    checkpat $user $dir $expect
} -result {1 {{dummies: row 0 has 0 dummies at its right end, at least 1 expected}}}

test rows-below {the pair without its dummy row below} -body {
    set dir [variant rows-below $pair]
    dropunits $dir $pair {unit_0_0 unit_0_1 unit_0_2 unit_0_3 unit_0_4 unit_0_5}
    checkpat $pair $dir
} -result {1 {{rows: 0 dummy rows below the array, at least 1 expected}}}

test rows-above {the pair without its dummy row above, the expectation silent on rows} -body {
    set dir [variant rows-above $pair]
    dropunits $dir $pair {unit_3_0 unit_3_1 unit_3_2 unit_3_3 unit_3_4 unit_3_5}
    checkpat $pair $dir [expectation rows-above $pair "group A 4\ngroup B 4\nring pwell B\n"]
} -result {1 {{rows: 0 dummy rows above the array, at least 1 expected}}}

test rows-zero-refused {dummyrows 0 for the pair with its dummy rows gone from layout and record} -body {
    set dir [variant rows-zero $pair]
    dropunits $dir $pair {unit_0_0 unit_0_1 unit_0_2 unit_0_3 unit_0_4 unit_0_5 unit_3_0 unit_3_1 unit_3_2 unit_3_3 unit_3_4 unit_3_5}
    checkpat $pair $dir [expectation rows-zero $pair "group A 4\ngroup B 4\ndummyrows 0\nring pwell B\n"]
} -result {1 {{expectation: rows-zero-expect/pair_nfet_01v8_w10_l3_ABBA_BAAB.tcl asks for 0 dummy rows, below the house rule of one below and one above an array of 2 rows of units} {rows: 0 dummy rows below the array, at least 1 expected}}}

test rows-zero-kept {dummyrows 0 refused for the pair even where its dummy rows are drawn} -body {
    checkpat $pair $cells [expectation rows-zero-kept $pair "group A 4\ngroup B 4\ndummyrows 0\nring pwell B\n"]
} -result {1 {{expectation: rows-zero-kept-expect/pair_nfet_01v8_w10_l3_ABBA_BAAB.tcl asks for 0 dummy rows, below the house rule of one below and one above an array of 2 rows of units}}}

test rows-zero-one-row {dummyrows 0 is accepted for a single row of units} -body {
    checkpat $user $cells [expectation rows-zero-one-row $user "group A 2\ngroup B 2\ngroup C 4\ndummyrows 0\nring nwell B\n"]
} -result {0 {}}

test rows-more {an expectation of two dummy rows where the pair has one} -body {
    checkpat $pair $cells [expectation rows-more $pair "group A 4\ngroup B 4\ndummyrows 2\nring pwell B\n"]
} -result {1 {{rows: 1 dummy row below the array, at least 2 expected}}}

# connectivity faults

test swap-drains {drain vias of columns 1 and 2 exchanged, record unchanged} -body {
    # A now drains from columns 2 and 8: (7960 + 31840) / 2 = 19900 (column 5.0)
    # B from columns 1 and 7: (3980 + 27860) / 2 = 15920 (column 4.0)
    set dir [variant swap-drains $user]
    set record [record $dir $user]
    set pitch [expr {[dict get $record pitch_nm x] / 5}]
    set first [expr {[dict get [slotof $record unit_0_1] x_nm] / 5}]
    set second [expr {[dict get [slotof $record unit_0_2] x_nm] / 5}]
    editcopy $dir $user [string map [list @PITCH@ $pitch @FIRST@ $first @SECOND@ $second] {
        findlabel DA
        set da [box values]
        findlabel DB
        set db [box values]
        # the drain via of a unit lies right of its channel centre, within a pitch
        foreach {column x track} {1 @FIRST@ da 2 @SECOND@ db} {
            box values $x [lindex [set $track] 1] [expr {$x + @PITCH@}] [lindex [set $track] 3]
            select clear
            select area via1
            set via($column) [select bbox]
            select clear
        }
        # erasing a via takes both metals with it, so they are painted back
        foreach column {1 2} {
            box values {*}$via($column)
            erase via1
            paint metal1
            paint metal2
        }
        lassign $via(1) x1 y1 x2 y2
        lassign $via(2) u1 v1 u2 v2
        box values [expr {$x1 - 6}] [expr {min($y1, $v1)}] [expr {$x2 + 6}] [expr {max($y2, $v2)}]
        paint metal1
        box values $x1 $v1 $x2 $v2
        paint via1
        box values [expr {$u1 - 6}] [expr {min($y1, $v1)}] [expr {$u2 + 6}] [expr {max($y2, $v2)}]
        paint metal1
        box values $u1 $y1 $u2 $y2
        paint via1
    }]
    checkpat $user $dir
} -result {1 {{centroids: the group centroids do not coincide: A at x 19900, y 0, B at x 15920, y 0, C at x 17910, y 0 (nm)} {record: unit_0_1 is B in the layout, the record says A}}}

test drains-shorted {a metal2 strap across DA and DB} -body {
    set dir [variant drains-shorted $user]
    editcopy $dir $user {
        findlabel DA
        lassign [box values] x1 y1 x2 y2
        findlabel DB
        lassign [box values] u1 v1 u2 v2
        box values $x1 [expr {min($y1, $v1)}] $x2 [expr {max($y2, $v2)}]
        paint metal2
    }
    checkpat $user $dir
} -match regexp -result {^1 \{\{groups: ports D[AB] and D[AB] are one node in the layout\}\}$}

test two-faults {a unit moved 5 nm and the ring erased in one layout, both shown} -body {
    set dir [variant two-faults $user]
    moveunits $dir $user {unit_0_1 right 1}
    editcopy $dir $user {
        select top cell
        erase nsubdiff
        erase nsubdiffcont
    }
    checkpat $user $dir
} -result {1 {{centroids: the group centroids do not coincide: A at x 17912.5, y 0, B at x 17910, y 0, C at x 17910, y 0 (nm)} {ring: the layout has no n-tap, so no nwell ring} {record: the record gives a nwell ring, but the layout has no n-tap to compare its edges with}}}

test record-ring-outer {the user's mirror record with its ring's outer edge 5 nm wider} -body {
    set dir [variant record-ring-outer $user]
    set record [record $dir $user]
    lassign [dict get $record guard outer_nm] x1 y1 x2 y2
    dict set record guard outer_nm [list [expr {$x1 - 5}] $y1 $x2 $y2]
    writerecord $dir $user $record
    checkpat $user $dir
} -result {1 {{record: the ring's outer edge spans -3080 -7310 38900 4215 nm in the layout, the record says -3085 -7310 38900 4215}}}

test record-ring-inner {the user's mirror record with its ring's inner edge 5 nm lower at the top} -body {
    set dir [variant record-ring-inner $user]
    set record [record $dir $user]
    lassign [dict get $record guard inner_nm] x1 y1 x2 y2
    dict set record guard inner_nm [list $x1 $y1 $x2 [expr {$y2 - 5}]]
    writerecord $dir $user $record
    checkpat $user $dir
} -result {1 {{record: the ring's inner edge spans -2670 -6900 38490 3805 nm in the layout, the record says -2670 -6900 38490 3800}}}

test record-ring-box-missing {an array record whose ring has no inner edge} -body {
    set dir [variant record-ring-box $user]
    set record [record $dir $user]
    dict set record guard [dict remove [dict get $record guard] inner_nm]
    writerecord $dir $user $record
    checkpat $user $dir
} -result {1 {{record: record-ring-box/mirror_pfet_01v8_w5_l3_r112_ABCCBA.place.json has a guard without its inner_nm box}}}

# rings

test ring-erased {the tap of the ring erased from the layout} -body {
    set dir [variant ring-erased $user]
    editcopy $dir $user {
        select top cell
        erase nsubdiff
        erase nsubdiffcont
    }
    checkpat $user $dir
} -result {1 {{ring: the layout has no n-tap, so no nwell ring} {record: the record gives a nwell ring, but the layout has no n-tap to compare its edges with}}}

test ring-not-built {the user's mirror built without -guard nwell} -body {
    checkpat $user $noring
} -result {1 {{ring: the layout has no n-tap, so no nwell ring} {record: the record says the ring is none, the expectation asks for nwell on B}}}

test ring-house-rule {no ring where the expectation is silent on rings} -body {
    set expect [expectation ring-house-rule $user "group A 2\ngroup B 2\ngroup C 4\n"]
    list [checkpat $user $cells $expect] [checkpat $user $noring $expect]
} -result {{0 {}} {1 {{ring: the layout has no n-tap, so no nwell ring} {record: the record says the ring is none, the expectation asks for nwell on B}}}}

test ring-gap {a gap of one contact width across the top of the ring} -body {
    set dir [variant ring-gap $user]
    lassign [ringbox $dir $user] x1 y1 x2 y2 - - - inner
    set middle [expr {($x1 + $x2) / 2}]
    editcopy $dir $user [list box values [expr {$middle - 17}] $inner [expr {$middle + 17}] $y2]\n[list erase nsubdiff,nsubdiffcont]
    checkpat $user $dir
} -result {1 {{ring: no closed n-tap loop around the units, the outside reaches unit_0_0} {record: the ring's inner edge spans nothing in the layout, the record says -2670 -6900 38490 3805}}}

test ring-corner {ring sides that touch only at a corner} -body {
    # the top-left corner square goes, so the left side's top right corner
    # meets the top side's bottom left corner in one point
    set dir [variant ring-corner $user]
    lassign [ringbox $dir $user] x1 y1 x2 y2 u1 v1 u2 v2
    editcopy $dir $user [list box values $x1 $v2 $u1 $y2]\n[list erase nsubdiff,nsubdiffcont]
    checkpat $user $dir
} -result {1 {{ring: no closed n-tap loop around the units, the outside reaches unit_0_0} {record: the ring's inner edge spans nothing in the layout, the record says -2670 -6900 38490 3805}}}

test ring-net {the ring's vias to the tie track removed} -body {
    set dir [variant ring-net $user]
    lassign [ringbox $dir $user] x1 y1 x2 y2 u1 v1 u2 v2
    editcopy $dir $user [string map [list @SIDES@ [list [list $x1 $y1 $u1 $y2] [list $u2 $y1 $x2 $y2]]] {
        foreach side {@SIDES@} {
            box values {*}$side
            select clear
            select area via1
            set via [select bbox]
            select clear
            # the track's metal2 goes with the via, so it is painted back
            box values {*}$via
            erase via1
            paint metal2
        }
    }]
    checkpat $user $dir
} -match regexp -result {^1 \{\{ring: the n-tap ring is on (?!B\M)\S+, not on B\}\}$}

# resistor arrays

set resistorcall [lrange [lsearch -inline -glob [signedoff] {dum::resarray *}] 1 end]

test resarray-dummies-short {one dummy at each end against an expectation of two} -body {
    set dir [file join $scratch resarray-dummies]
    dum::resarray {*}[dict replace $resistorcall -dummies 1] -name $resistors -outdir $dir
    checkpat $resistors $dir
} -result {1 {{dummies: row 0 has 1 dummy at its left end, at least 2 expected}}}

test resarray-ring-not-built {the user's array built without its ring} -body {
    set dir [file join $scratch resarray-noring]
    dum::resarray {*}$resistorcall -guard none -outdir $dir
    checkpat $resistors $dir
} -result {1 {{ring: the layout has no p-tap, so no pwell ring} {record: the record says the ring is none, the expectation asks for pwell on B}}}

test resarray-strings-shorted {a metal2 strap across the R1 and R2 ends at the left edge} -body {
    set dir [variant resarray-shorted $resistors]
    editcopy $dir $resistors {
        findlabel R1_N
        lassign [box values] x1 y1 x2 y2
        findlabel R2_N
        lassign [box values] u1 v1 u2 v2
        box values $x1 [expr {min($y1, $v1)}] $x2 [expr {max($y2, $v2)}]
        paint metal2
    }
    checkpat $resistors $dir
} -match regexp -result {^1 \{\{groups: ports R[12]_N and R[12]_N are one node in the layout\}\}$}

test resarray-link-crossed {the first R1 unit joined to R2's string as well} -body {
    # a metal1 strap from the unit's top stub up over R2's link track, with a
    # via, puts R1's ports and R2's on one string
    set dir [variant resarray-crossed $resistors]
    set record [record $dir $resistors]
    set x [expr {[dict get [slotof $record unit_0_2] x_nm] / 5}]
    set y [expr {[dict get [slotof $record unit_0_3] x_nm] / 5}]
    editcopy $dir $resistors [string map [list @X@ $x @Y@ $y] {
        findlabel R3_T1
        lassign [box values] - t1low - t1high
        # R2's top track lies one track below R3's
        set low [expr {$t1low - 140}]
        set high [expr {$t1high - 140}]
        box values [expr {@X@ - 32}] 0 [expr {@X@ + 32}] $high
        paint metal1
        box values [expr {@X@ - 26}] [expr {$low + 14}] [expr {@X@ + 26}] [expr {$high - 14}]
        paint via1
        box values [expr {@X@ - 40}] $low [expr {@Y@ + 40}] $high
        paint metal2
    }]
    checkpat $resistors $dir
} -result {1 {{groups: unit_0_2 reaches the ports R1_N, R1_P, R2_N, R2_P, so it is in no one group}}}

test resarray-group-unknown {an expectation without R3} -body {
    checkpat $resistors $cells [expectation resarray-unknown $resistors "group R1 8\ngroup R2 8\ndummies 2\nring pwell B\n"]
} -result {1 {{groups: the layout has group R3 (ports R3_*), which the expectation does not know}}}

test resarray-group-count {an expectation of 7 units in R2} -body {
    checkpat $resistors $cells [expectation resarray-count $resistors "group R1 8\ngroup R2 7\ngroup R3 8\nring pwell B\n"]
} -result {1 {{groups: group R2 has 8 units in the layout, the expectation says 7}}}

test resarray-record-group {a record slot whose group is no name} -body {
    set dir [variant resarray-record $resistors]
    set record [record $dir $resistors]
    dict set record slots [lmap slot [dict get $record slots] {
        if {[dict get $slot instance] eq "unit_0_2"} {
            dict set slot group R-1
        }
        set slot
    }]
    writerecord $dir $resistors $record
    checkpat $resistors $dir
} -result {1 {{record: resarray-record/resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8.place.json slot 2 has group "R-1", not a name or dummy}}}

test resarray-record-swapped {a record that gives two units each other's groups} -body {
    set dir [variant resarray-swapped $resistors]
    set record [record $dir $resistors]
    dict set record slots [lmap slot [dict get $record slots] {
        switch -- [dict get $slot instance] {
            unit_0_2 {dict set slot group R2}
            unit_0_3 {dict set slot group R1}
        }
        set slot
    }]
    writerecord $dir $resistors $record
    checkpat $resistors $dir
} -result {1 {{record: unit_0_2 is R1 in the layout, the record says R2}}}

# guard cells

set guarded mirror_nfet_01v8_w2_l1_r11_ABBA_guard
set guardwrapped mirror_nfet_01v8_w2_l1_r11_ABBA

# a copy of the guard cell with the cell it wraps
proc guardvariant {name} {
    global cells guarded guardwrapped
    set dir [variant $name $guarded]
    foreach path [glob -directory $cells $guardwrapped.*] {
        file copy $path $dir
    }
    return $dir
}

test guard-pass {the guard cell proves its ring around the whole mirror} -body {
    checkpat $guarded $cells
    lrange $output 1 end
} -result {{checkpat: ok wrapped: mirror_nfet_01v8_w2_l1_r11_ABBA as mirror_nfet_01v8_w2_l1_r11_ABBA, spanning -1490 -4000 11390 1560 nm, moved by 0 0 nm} {checkpat: ok units: 6 units of nfet_01v8 w 2000 nm l 1000 nm in 1 row, each at its recorded place} {checkpat: ok groups: from the extracted drains, A 2, B 2 and 2 dummies, as expected} {checkpat: group A: 2 units, centroid x 4950 nm, y 0 nm} {checkpat: group B: 2 units, centroid x 4950 nm, y 0 nm} {checkpat: ok centroids: every group at x 4950 nm, y 0 nm} {checkpat: ok ring: a closed p-tap loop around the whole of mirror_nfet_01v8_w2_l1_r11_ABBA, on B, with every body on B} {checkpat: ok dummies: at least 1 at each row end (row 0 1 and 1), gate, diffusions and body on B} {checkpat: ok rows: 1 row of units, no dummy rows required} {checkpat: ok record: the record's groups and counts agree with the layout} {checkpat: ok record: the record's ring agrees with the layout: outer edge -2200 -4710 12100 2270 nm, inner edge -1790 -4300 11690 1860 nm} {checkpat: PASS}}

test guard-ring-erased {the guard cell's tap erased} -body {
    set dir [guardvariant guard-erased]
    editcopy $dir $guarded {
        select top cell
        erase psubdiff
        erase psubdiffcont
    }
    checkpat $guarded $dir
} -result {1 {{ring: the layout has no p-tap outside mirror_nfet_01v8_w2_l1_r11_ABBA, so no pwell ring around it} {record: the record gives a pwell ring, but the layout has no p-tap to compare its edges with}}}

test guard-ring-gap {a gap of one contact width across the top of the guard ring} -body {
    set dir [guardvariant guard-gap]
    lassign [ringbox $dir $guarded] x1 y1 x2 y2 - - - inner
    set middle [expr {($x1 + $x2) / 2}]
    editcopy $dir $guarded [list box values [expr {$middle - 17}] $inner [expr {$middle + 17}] $y2]\n[list erase psubdiff,psubdiffcont]
    checkpat $guarded $dir
} -result {1 {{ring: no closed p-tap loop around mirror_nfet_01v8_w2_l1_r11_ABBA, the outside reaches it} {record: the ring's inner edge spans nothing in the layout, the record says -1790 -4300 11690 1860}}}

test guard-inner-ring {a guard ring erased around a pair that keeps its own ring} -body {
    # the pair's own ring lies inside the wrapped cell, so it cannot stand in for the guard
    set dir [file join $scratch guard-inner]
    dum::pair -dev nfet_01v8 -w 1 -l 0.5 -centroid {AB BA} -guard pwell -name inner_pair -outdir $dir
    dum::guard -cell inner_pair -ring pwell -tie B -outdir $dir
    set expect [expectation guard-inner inner_pair_guard "wraps inner_pair\nring pwell B\n"]
    writefile [file join $expect inner_pair.tcl] "group A 2\ngroup B 2\nring pwell B\n"
    set clean [checkpat inner_pair_guard $dir $expect]
    editcopy $dir inner_pair_guard {
        select top cell
        erase psubdiff
        erase psubdiffcont
    }
    list $clean [checkpat inner_pair_guard $dir $expect]
} -result {{0 {}} {1 {{ring: the layout has no p-tap outside inner_pair, so no pwell ring around it} {record: the record gives a pwell ring, but the layout has no p-tap to compare its edges with}}}}

test guard-wrapped-rows-zero {dummyrows 0 in the expectation of a two-row pair inside a guard cell} -body {
    set dir [file join $scratch guard-rows-zero]
    dum::pair -dev nfet_01v8 -w 1 -l 0.5 -centroid {AB BA} -name rows_pair -outdir $dir
    dum::guard -cell rows_pair -ring pwell -tie B -outdir $dir
    set expect [expectation guard-rows-zero rows_pair_guard "wraps rows_pair\nring pwell B\n"]
    writefile [file join $expect rows_pair.tcl] "group A 2\ngroup B 2\n"
    set clean [checkpat rows_pair_guard $dir $expect]
    writefile [file join $expect rows_pair.tcl] "group A 2\ngroup B 2\ndummyrows 0\n"
    list $clean [checkpat rows_pair_guard $dir $expect]
} -result {{0 {}} {1 {{expectation: guard-rows-zero-expect/rows_pair.tcl asks for 0 dummy rows, below the house rule of one below and one above an array of 2 rows of units}}}}

test guard-wraps-other {an expectation that names another wrapped cell} -body {
    checkpat $guarded $cells [expectation guard-other $guarded "wraps $user\nring pwell B\n"]
} -result {1 {{record: the record wraps mirror_nfet_01v8_w2_l1_r11_ABBA, the expectation says mirror_pfet_01v8_w5_l3_r112_ABCCBA}}}

test guard-ring-kind {an expectation of an nwell ring} -body {
    checkpat $guarded $cells [expectation guard-kind $guarded "wraps $guardwrapped\nring nwell B\n"]
} -result {1 {{record: the record says the ring is pwell on B, the expectation nwell on B} {ring: the layout has no n-tap outside mirror_nfet_01v8_w2_l1_r11_ABBA, so no nwell ring around it}}}

test guard-expect-groups {an expectation of a guard cell that also states groups} -body {
    checkpat $guarded $cells [expectation guard-groups $guarded "wraps $guardwrapped\ngroup A 2\nring pwell B\n"]
} -result {1 {{expectation: guard-groups-expect/mirror_nfet_01v8_w2_l1_r11_ABBA_guard.tcl states a wrapped cell and also groups or dummies, which belong to the wrapped cell's own file}}}

test guard-expect-ring {an expectation of a guard cell without a ring} -body {
    checkpat $guarded $cells [expectation guard-noring $guarded "wraps $guardwrapped\n"]
} -result {1 {{expectation: guard-noring-expect/mirror_nfet_01v8_w2_l1_r11_ABBA_guard.tcl states a wrapped cell but no ring}}}

test guard-array-expect {an array checked against a guard cell's expectation} -body {
    checkpat $user $cells [expectation guard-array $user "wraps $guardwrapped\nring nwell B\n"]
} -result {1 {{expectation: guard-array-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl states a wrapped cell, but mirror_pfet_01v8_w5_l3_r112_ABCCBA is an array}}}

test guard-record-outer {a record whose ring is 5 nm wider than the layout's} -body {
    set dir [guardvariant guard-outer]
    set record [record $dir $guarded]
    lassign [dict get $record guard outer_nm] x1 y1 x2 y2
    dict set record guard outer_nm [list $x1 $y1 [expr {$x2 + 5}] $y2]
    writerecord $dir $guarded $record
    checkpat $guarded $dir
} -result {1 {{record: the ring's outer edge spans -2200 -4710 12100 2270 nm in the layout, the record says -2200 -4710 12105 2270}}}

test guard-record-inner {a guard record whose inner edge is a 5 nm box at the origin} -body {
    set dir [guardvariant guard-inner-box]
    set record [record $dir $guarded]
    dict set record guard inner_nm {0 0 5 5}
    writerecord $dir $guarded $record
    checkpat $guarded $dir
} -result {1 {{record: the ring's inner edge spans -1790 -4300 11690 1860 nm in the layout, the record says 0 0 5 5}}}

test guard-record-inner-step {a guard record whose inner edge reaches 5 nm lower than the layout's} -body {
    set dir [guardvariant guard-inner-step]
    set record [record $dir $guarded]
    lassign [dict get $record guard inner_nm] x1 y1 x2 y2
    dict set record guard inner_nm [list $x1 [expr {$y1 - 5}] $x2 $y2]
    writerecord $dir $guarded $record
    checkpat $guarded $dir
} -result {1 {{record: the ring's inner edge spans -1790 -4300 11690 1860 nm in the layout, the record says -1790 -4305 11690 1860}}}

# the array inside a guard cell, proven from the guard cell's layout

test guard-wrapped-moved {the wrapped mirror 5 nm to the right inside its ring} -body {
    set dir [guardvariant guard-moved]
    editcopy $dir $guarded [list select cell $guardwrapped]\n[list move right 1]
    checkpat $guarded $dir
    list [lsearch -inline -glob $output {checkpat: ok wrapped:*}] [centroids] [lindex $output end]
} -result {{checkpat: ok wrapped: mirror_nfet_01v8_w2_l1_r11_ABBA as mirror_nfet_01v8_w2_l1_r11_ABBA, spanning -1485 -4000 11395 1560 nm, moved by 5 0 nm} {{checkpat: group A: 2 units, centroid x 4955 nm, y 0 nm} {checkpat: group B: 2 units, centroid x 4955 nm, y 0 nm}} {checkpat: PASS}}

test guard-wrapped-mirrored {the wrapped mirror flipped left to right in place} -body {
    set dir [guardvariant guard-mirrored]
    editcopy $dir $guarded [list select cell $guardwrapped]\nsideways
    list {*}[checkpat $guarded $dir] $notrun
} -result {1 {{wrapped: mirror_nfet_01v8_w2_l1_r11_ABBA is turned or mirrored (transform -1 0 1980 0 1 0), checkpat proves a wrapped cell that is only moved}} {{units: needs the wrapped cell} {groups: needs the units} {centroids: needs the groups} {ring: needs the wrapped cell} {dummies: needs the groups} {rows: needs the groups} {record: needs the groups}}}

test guard-wrapped-swapped {the unit_swapped patch under a guard cell, built in a patched copy} -body {
    # the fault's patch applied to a copy of the package, and the signed-off
    # guard call built from it in its own Magic
    set copy [file join $scratch guard-swapped-package]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::testroot dumal] $copy
    exec patch -d $copy -p1 -s -i [file join $::testroot tests faults unit_swapped.patch]
    set dir [file join $scratch guard-swapped]
    set calls [signedoff]
    set index [lsearch -glob $calls {dum::guard *}]
    set build [file join $copy build.tcl]
    writefile $build [string map [list @PACKAGE@ [list [file join $copy dumal]] @DIR@ [list $dir] \
        @WRAPPED@ [lindex $calls $index-1] @GUARD@ [lindex $calls $index]] {
        lappend auto_path @PACKAGE@
        package require dumal
        random seed 1
        if {[catch {
            set wrapped [@WRAPPED@ -outdir @DIR@]
            @GUARD@ -outdir @DIR@
        } message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }]
    exec {*}$magic $build < /dev/null 2>@1
    checkpat $guarded $dir
} -result {1 {{centroids: the group centroids do not coincide: A at x 5940, y 0, B at x 3960, y 0 (nm)} {record: unit_0_1 is B in the layout, the record says A}}}

test guard-wrapped-dummy {the wrapped mirror without its left dummy} -body {
    set dir [guardvariant guard-dummy]
    dropunits $dir $guardwrapped unit_0_0
    checkpat $guarded $dir
} -result {1 {{dummies: row 0 has 0 dummies at its left end, at least 1 expected}}}

test guard-wrapped-record {the wrapped mirror's record gives two units each other's groups} -body {
    set dir [guardvariant guard-wrapped-record]
    set record [record $dir $guardwrapped]
    dict set record slots [lmap slot [dict get $record slots] {
        switch -- [dict get $slot instance] {
            unit_0_1 {dict set slot group B}
            unit_0_2 {dict set slot group A}
        }
        set slot
    }]
    writerecord $dir $guardwrapped $record
    checkpat $guarded $dir
} -result {1 {{record: unit_0_1 is A in the layout, the record says B}}}

test guard-wrapped-count {the wrapped mirror's expectation asks for three B units} -body {
    checkpat $guarded $cells [expectation guard-wrapped-count $guardwrapped "group A 2\ngroup B 3\n"]
} -result {1 {{groups: group B has 2 units in the layout, the expectation says 3}}}

test guard-wrapped-expect-missing {no expectation file for the wrapped mirror} -body {
    set expect [expectation guard-wrapped-missing $guarded [readfile [file join $expectdir $guarded.tcl]]]
    file delete [file join $expect $guardwrapped.tcl]
    list {*}[checkpat $guarded $cells $expect] $notrun
} -result {1 {{expectation: guard-wrapped-missing-expect/mirror_nfet_01v8_w2_l1_r11_ABBA.tcl is missing}} {{groups: needs the array's expectation} {dummies: needs the array's expectation} {rows: needs the array's expectation}}}

test guard-wrapped-expect-ring {the wrapped mirror's expectation asks for another ring than its guard} -body {
    checkpat $guarded $cells [expectation guard-wrapped-ring $guardwrapped "group A 2\ngroup B 2\nring nwell B\n"]
} -result {1 {{expectation: guard-wrapped-ring-expect/mirror_nfet_01v8_w2_l1_r11_ABBA.tcl asks for nwell on B, but mirror_nfet_01v8_w2_l1_r11_ABBA_guard is a pwell ring on B}}}

test guard-wrapped-expect-wraps {the wrapped mirror's expectation says it wraps a cell} -body {
    checkpat $guarded $cells [expectation guard-wrapped-wraps $guardwrapped "wraps $user\nring pwell B\n"]
} -result {1 {{expectation: guard-wrapped-wraps-expect/mirror_nfet_01v8_w2_l1_r11_ABBA.tcl states a wrapped cell, but mirror_nfet_01v8_w2_l1_r11_ABBA is the array inside mirror_nfet_01v8_w2_l1_r11_ABBA_guard}}}

test guard-record-wrapped {a guard record without the wrapped cell} -body {
    set dir [guardvariant guard-nowrapped]
    set record [record $dir $guarded]
    writerecord $dir $guarded [dict remove $record wrapped]
    checkpat $guarded $dir
} -result {1 {{record: guard-nowrapped/mirror_nfet_01v8_w2_l1_r11_ABBA_guard.place.json has no "wrapped"}}}

test guard-wrapped-missing {the wrapped cell's layout missing} -body {
    set dir [guardvariant guard-nolayout]
    file delete [file join $dir $guardwrapped.mag]
    checkpat $guarded $dir
} -result {1 {{wrapped: guard-nolayout/mirror_nfet_01v8_w2_l1_r11_ABBA.mag is missing}}}

test guard-wrapped-twice {a second instance of the wrapped cell beside the first} -body {
    set dir [guardvariant guard-twice]
    editcopy $dir $guarded [string map [list @CELL@ $guardwrapped] {
        box values 0 -4000 0 -4000
        getcell @CELL@
    }]
    checkpat $guarded $dir
} -result {1 {{wrapped: the layout holds 2 instances of mirror_nfet_01v8_w2_l1_r11_ABBA, not one}}}

# inputs

test record-missing {no record} -body {
    set dir [variant record-missing $user]
    file delete [file join $dir $user.place.json]
    checkpat $user $dir
} -result {1 {{record: record-missing/mirror_pfet_01v8_w5_l3_r112_ABCCBA.place.json is missing}}}

test record-empty {an empty record} -body {
    set dir [variant record-empty $user]
    writefile [file join $dir $user.place.json] "\n"
    checkpat $user $dir
} -result {1 {{record: record-empty/mirror_pfet_01v8_w5_l3_r112_ABCCBA.place.json is empty}}}

test record-garbled {a record cut short} -body {
    set dir [variant record-garbled $user]
    set path [file join $dir $user.place.json]
    set text [readfile $path]
    writefile $path [string range $text 0 [expr {[string length $text] / 2}]]
    checkpat $user $dir
} -result {1 {{record: record-garbled/mirror_pfet_01v8_w5_l3_r112_ABCCBA.place.json is not one JSON object}}}

test record-slot {a record slot without its place} -body {
    set dir [variant record-slot $user]
    set record [record $dir $user]
    dict set record slots [lreplace [dict get $record slots] 2 2 [dict remove [lindex [dict get $record slots] 2] x_nm]]
    writerecord $dir $user $record
    checkpat $user $dir
} -result {1 {{record: record-slot/mirror_pfet_01v8_w5_l3_r112_ABCCBA.place.json slot 2 has no "x_nm"}}}

test unit-file-missing {a unit cell missing beside the layout} -body {
    set dir [variant unit-file-missing $user]
    file delete {*}[glob -directory $dir sky130_fd_pr__pfet_01v8_*.mag]
    checkpat $user $dir
} -match regexp -result {^1 \{\{units: unit_0_0 is a sky130_fd_pr__pfet_01v8_[A-Z0-9]+, which has no file beside the layout\}\}$}

test expect-missing {no expectation file} -body {
    set expect [file join $scratch expect-missing-expect]
    file mkdir $expect
    checkpat $user $cells $expect
} -result {1 {{expectation: expect-missing-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl is missing}}}

test expect-empty {an expectation file of blanks} -body {
    checkpat $user $cells [expectation expect-empty $user "\n  \n"]
} -result {1 {{expectation: expect-empty-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl is empty}}}

test expect-comments {an expectation file that states no group} -body {
    checkpat $user $cells [expectation expect-comments $user "# nothing\nring nwell B\n"]
} -result {1 {{expectation: expect-comments-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl states no groups}}}

test expect-garbled {an expectation file with a count that is no number} -body {
    checkpat $user $cells [expectation expect-garbled $user "group A 2\ngroup B 2\ngroup C four\n"]
} -result {1 {{expectation: expect-garbled-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl line 3: group C has "four" units, not a positive count}}}

test expect-unbalanced {an expectation file with an open brace} -body {
    checkpat $user $cells [expectation expect-unbalanced $user "group A 2\ngroup B \{2\ngroup C 4\n"]
} -result {1 {{expectation: expect-unbalanced-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl line 2: the command does not end (an open brace or quote)}}}

test expect-command {an expectation file that runs a command} -body {
    checkpat $user $cells [expectation expect-command $user "group A 2\nset x 1\n"]
} -result {1 {{expectation: expect-command-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl line 2: invalid command name "set"}}}

test expect-house-rules {an expectation below the house rules} -body {
    list [checkpat $user $cells [expectation expect-dummies $user "group A 2\ndummies 0\n"]] \
        [checkpat $user $cells [expectation expect-ring $user "group A 2\nring none B\n"]]
} -result {{1 {{expectation: expect-dummies-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl line 2: dummies 0 is below the house rule of one dummy at each row end}}} {1 {{expectation: expect-ring-expect/mirror_pfet_01v8_w5_l3_r112_ABCCBA.tcl line 2: ring none breaks the house rule of a ring around every array}}}}

test layout-missing {no layout} -body {
    set dir [variant layout-missing $user]
    file delete [file join $dir $user.mag]
    checkpat $user $dir
} -result {1 {{layout: layout-missing/mirror_pfet_01v8_w5_l3_r112_ABCCBA.mag is missing}}}

test group-unknown {a group that the expectation does not know} -body {
    checkpat $user $cells [expectation group-unknown $user "group A 2\ngroup B 2\nring nwell B\n"]
} -result {1 {{groups: the layout has group C (port DC), which the expectation does not know}}}

test group-count {a group count that the layout does not have} -body {
    checkpat $user $cells [expectation group-count $user "group A 2\ngroup B 2\ngroup C 3\nring nwell B\n"]
} -result {1 {{groups: group C has 4 units in the layout, the expectation says 3}}}

test unit-unrecorded {a unit that the record lacks} -body {
    set dir [variant unit-unrecorded $user]
    set record [record $dir $user]
    dict set record slots [lmap slot [dict get $record slots] {
        if {[dict get $slot instance] eq "unit_0_4"} continue
        set slot
    }]
    writerecord $dir $user $record
    checkpat $user $dir
} -match regexp -result {^1 \{\{units: the layout's unit_0_4 \(cell sky130_fd_pr__pfet_01v8_[A-Z0-9]+\) is not in the record\}\}$}

test device-unnamed {units of a device that the record does not name} -body {
    set dir [variant device-unnamed $user]
    set record [record $dir $user]
    dict set record device nfet_01v8
    writerecord $dir $user $record
    checkpat $user $dir
} -result {1 {{units: unit_0_0 is a pfet_01v8 w 5000 nm l 3000 nm nf 1, the record names nfet_01v8 w 5000 nm l 3000 nm nf 1}}}

test record-groups {a record whose groups disagree with the layout} -body {
    set dir [variant record-groups $user]
    set record [record $dir $user]
    dict set record slots [lmap slot [dict get $record slots] {
        switch -- [dict get $slot instance] {
            unit_0_1 - unit_0_8 {dict set slot group B}
            unit_0_2 - unit_0_7 {dict set slot group A}
        }
        set slot
    }]
    writerecord $dir $user $record
    checkpat $user $dir
} -result {1 {{record: unit_0_1 is A in the layout, the record says B}}}

test usage {no cell name} -body {
    catch {exec {*}$magic $script < /dev/null 2>@1} text options
    list [lindex [dict get $options -errorcode] 2] {*}[lsearch -all -inline -glob [split $text \n] {checkpat: *}]
} -result {1 {checkpat: failed usage: no cell given, run as checkpat.tcl CELL [-dir DIR] [-expect DIR]} {checkpat: FAIL usage}}


test part-missing {a copy of checkpat without the file of one proof} -body {
    set copy [file join $scratch part-missing]
    file delete -force $copy
    file copy [file dirname $script] $copy
    file delete [file join $copy ring.tcl]
    catch {exec {*}$magic [file join $copy checkpat.tcl] $user < /dev/null 2>@1} text options
    set lines [lsearch -all -inline -glob [split $text \n] {checkpat: *}]
    set lines [string map [list [file normalize $copy]/ {}] $lines]
    list [lindex [dict get $options -errorcode] 2] [regsub {: couldn't read .*} [lindex $lines 0] {}] [lindex $lines end] [llength $lines]
} -result {1 {checkpat: failed setup: cannot load ring.tcl} {checkpat: FAIL setup} 2}
