# dum::resarray: one row of poly resistor units, groups in series by metal2 links

namespace eval dum {
    # widths of the kit's precision poly resistors, as in their names
    variable reswidths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    variable resdevices {}
    foreach kind {res_xhigh_po res_high_po} {
        foreach suffix [dict keys $reswidths] {
            lappend resdevices ${kind}_$suffix
        }
    }
    unset kind suffix

    # shortest unit the kit's generator draws, in nm
    variable reslmin 500
}

proc dum::resarray {args} {
    variable reslmin
    set command dum::resarray

    set defaults [dict create dev {} units {} groups {} l 10 dummies 1 taps {} \
        guard pwell name {} outdir $::dum::outdir]
    set options [options $command $args $defaults {dev units groups}]
    dict with options {}

    # checks, before anything is drawn
    set wnm [checkresistor $command $dev]
    set lnm [checksize $command l $l]
    if {$lnm < $reslmin} {
        fail $command "-l $l um is shorter than the kit's [um $reslmin] um resistor unit"
    }
    set units [checkcount $command units $units 1]
    set counts [groupcounts $command $groups $units]
    set tapcounts [tapcounts $command $taps $counts]
    set dummies [checkcount $command dummies $dummies 0]
    if {$guard ni {pwell none}} {
        fail $command "a resistor array takes -guard pwell (or none), not \"$guard\""
    }
    if {$name eq ""} {
        set parts [lmap {group count} $counts {string cat $group x $count}]
        dict for {group count} $tapcounts {
            lappend parts ${group}t$count
        }
        set name [string map {. p} "resarray_${dev}_l[um $lnm]_[join $parts _]"]
    }
    checkname $command $name
    set order [centroidorder $command $counts]

    # ports: both ends of each group, then its taps, then the tie. A tap
    # after a group's last unit is its high end, and takes the place of _P
    # because one net cannot carry two ports.
    set ports {}
    dict for {group count} $counts {
        if {![dict exists $tapcounts $group] || [dict get $tapcounts $group] < $count} {
            lappend ports ${group}_P
        }
        lappend ports ${group}_N
    }
    dict for {group count} $tapcounts {
        for {set k 1} {$k <= $count} {incr k} {
            lappend ports ${group}_T$k
        }
    }
    lappend ports B

    set slots [concat [lrepeat $dummies dummy] $order [lrepeat $dummies dummy]]
    file mkdir $outdir
    set built [drawresarray $command $outdir $name $dev $wnm $lnm $slots $counts $tapcounts $ports $guard]
    saveresarray $command $outdir $name $dev $wnm $lnm $built $counts $tapcounts $ports $dummies
    return $name
}

# Returns the unit width in nm
proc dum::checkresistor {command device} {
    variable resdevices
    variable reswidths
    if {$device ni $resdevices} {
        fail $command "unknown device \"$device\", supported: [join $resdevices {, }]"
    }
    set suffix [lindex [split $device _] end]
    return [expr {round([dict get $reswidths $suffix] * 1000)}]
}

# {R1 R2 R3} splits the units evenly, {R1:6 R2:10} gives each count.
# Returns an ordered dict of group and count.
proc dum::groupcounts {command groups units} {
    if {[llength $groups] == 0} {
        fail $command "-groups is empty, give the group names (for example {R1 R2 R3})"
    }
    set counted [llength [lsearch -all $groups *:*]]
    if {$counted != 0 && $counted != [llength $groups]} {
        fail $command "-groups \"$groups\" mixes names with and without counts"
    }
    set counts {}
    foreach entry $groups {
        set fields [split $entry :]
        set group [lindex $fields 0]
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $group] || [llength $fields] > 2} {
            fail $command "group \"$entry\" must be a name of letters and digits, with :count if counts are given"
        }
        if {$group in {B dummy}} {
            fail $command "group name $group is taken by the tie or the dummies, choose another"
        }
        if {[dict exists $counts $group]} {
            fail $command "group $group is named twice in -groups \"$groups\""
        }
        if {$counted} {
            set count [lindex $fields 1]
            if {![string is integer -strict $count] || $count < 1} {
                fail $command "group $group needs a count of at least 1, got \"$count\""
            }
            dict set counts $group [expr {int($count)}]
        } else {
            dict set counts $group 0
        }
    }
    if {!$counted} {
        set share [expr {$units / [dict size $counts]}]
        if {$share * [dict size $counts] != $units} {
            fail $command "-units $units does not split evenly into [dict size $counts] groups, give counts (for example R1:6)"
        }
        foreach group [dict keys $counts] {
            dict set counts $group $share
        }
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total != $units} {
        fail $command "the group counts add up to $total units, not the $units of -units"
    }
    return $counts
}

# {R3:8} brings out a tap after each of the first eight units of R3
proc dum::tapcounts {command taps counts} {
    set tapcounts {}
    foreach entry $taps {
        if {![regexp {^([A-Za-z][A-Za-z0-9]*):(\S+)$} $entry -> group count]} {
            fail $command "tap \"$entry\" must be GROUP:COUNT (for example R3:8)"
        }
        if {![dict exists $counts $group]} {
            fail $command "tap on unknown group $group, the groups are [join [dict keys $counts] {, }]"
        }
        if {[dict exists $tapcounts $group]} {
            fail $command "group $group is tapped twice in -taps \"$taps\""
        }
        if {![string is integer -strict $count] || $count < 1} {
            fail $command "tap count of $group must be an integer of at least 1, got \"$count\""
        }
        if {$count > [dict get $counts $group]} {
            fail $command "$count taps on $group, which has only [dict get $counts $group] units"
        }
        dict set tapcounts $group [expr {int($count)}]
    }
    return $tapcounts
}

# A mirror-symmetric order along the row, so every group's centroid is the
# row's middle. The left half spreads each group evenly; a group with an odd
# count puts its extra unit in the middle, which only one group can do.
proc dum::centroidorder {command counts} {
    set odd [dict keys [dict filter $counts script {group count} {expr {$count % 2}}]]
    if {[llength $odd] > 1} {
        fail $command "groups [join $odd { and }] have odd counts, so no mirror-symmetric order puts their centroids together (make at most one count odd)"
    }
    set halves [dict map {group count} $counts {expr {$count / 2}}]
    set total [tcl::mathop::+ {*}[dict values $halves]]
    set placed [dict map {group count} $halves {expr 0}]
    set left {}
    for {set index 1} {$index <= $total} {incr index} {
        set best {}
        set bestlag 0
        dict for {group half} $halves {
            # units the group is behind its even share, times total
            set lag [expr {$index * $half - [dict get $placed $group] * $total}]
            if {[dict get $placed $group] < $half && ($best eq "" || $lag > $bestlag)} {
                set best $group
                set bestlag $lag
            }
        }
        lappend left $best
        dict incr placed $best
    }
    return [concat $left $odd [lreverse $left]]
}

# One straight resistor, its shapes relative to the body centre
proc dum::resunit {device wnm lnm} {
    set parameters [list w [um $wnm] l [um $lnm] m 1 nx 1 guard 0 full_metal 1 vias 1]
    set layer [expr {[string match res_xhigh* $device] ? "xpolyres" : "ppolyres"}]
    set generated [genunit $device $parameters $layer "resistor body"]
    lassign [dict get $generated bbox] bx1 by1 bx2 by2
    lassign [dict get $generated core] cx1 cy1 cx2 cy2
    set shapes [dict create body [dict get $generated core] \
        top [extent metal1 $bx1 $cy2 $bx2 $by2] \
        bottom [extent metal1 $bx1 $by1 $bx2 $cy1]]
    return [unitshapes $device $generated $shapes]
}

# Which end of each unit joins which net. A group runs from its N end at the
# bottom of its leftmost unit, up and down through its units from left to
# right, with the links alternating between the top and bottom tracks.
proc dum::reschain {slots counts tapcounts} {
    set ends {}
    set highs {}
    set links {}
    set series {}
    dict for {group count} $counts {
        set columns [lsearch -all -exact $slots $group]
        set taps [expr {[dict exists $tapcounts $group] ? [dict get $tapcounts $group] : 0}]
        set below ${group}_N
        set side bottom
        set index 0
        foreach column $columns {
            incr index
            set other [expr {$side eq "bottom" ? "top" : "bottom"}]
            if {$index <= $taps} {
                set above ${group}_T$index
            } elseif {$index == $count} {
                set above ${group}_P
            } else {
                set above ${group}_$index
            }
            if {$index == $count} {
                dict set highs $above $group
            }
            dict set ends $column [dict create $side $below $other $above]
            dict lappend series $group $column
            set below $above
            set side $other
        }
    }
    return [list $ends $series $highs]
}

proc dum::drawresarray {command outdir name device wnm lnm slots counts tapcounts ports guard} {
    variable rule
    set unit [resunit $device $wnm $lnm]
    lassign [dict get $unit body] ux1 uy1 ux2 uy2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    lassign [dict get $unit bottom] sx1 sy1 sx2 sy2
    lassign [dict get $unit bbox] bx1 by1 bx2 by2

    set pitch [expr {$ux2 - $ux1 + $rule(res_gap)}]
    set pitch [expr {(($pitch + 9) / 10) * 10}]
    set half [expr {$rule(m1_strip) / 2}]
    set trackhalf [expr {$rule(track) / 2}]
    lassign [reschain $slots $counts $tapcounts] ends series highs

    # one metal2 track a group on each side, the tie outermost
    set trackpitch [expr {$rule(track) + $rule(track_space)}]
    set tracks [concat [dict keys $counts] B]
    set index 0
    foreach track $tracks {
        set bottom [expr {$ty2 + $rule(track_gap) + $index * $trackpitch}]
        dict set trackbox top $track [list $bottom [expr {$bottom + $rule(track)}]]
        set top [expr {$sy1 - $rule(track_gap) - $index * $trackpitch}]
        dict set trackbox bottom $track [list [expr {$top - $rule(track)}] $top]
        incr index
    }
    set lowest [lindex [dict get $trackbox bottom B] 0]
    set highest [lindex [dict get $trackbox top B] 1]

    newcell $command $name

    # units
    set placed {}
    set column 0
    foreach group $slots {
        set x [expr {$column * $pitch}]
        set instance unit_0_$column
        placeunit $unit $instance $x 0
        lappend placed [list 0 $column $x 0 $instance $group]
        incr column
    }
    set lastx [expr {($column - 1) * $pitch}]

    # ring
    set leftx [expr {$bx1 - $rule(strap_gap) - $rule(m1_strip)}]
    set rightx [expr {$lastx + $bx2 + $rule(strap_gap) + $rule(m1_strip)}]
    set inner [list [expr {$leftx - $rule(ring_gap)}] [expr {$lowest - $rule(ring_gap)}] \
        [expr {$rightx + $rule(ring_gap)}] [expr {$highest + $rule(ring_gap)}]]
    if {$guard ne "none"} {
        set ring [ring $guard {*}$inner]
        lassign [dict get $ring outer] ex1 ey1 ex2 ey2
        set guardrecord [dict create kind $guard tie B outer [dict get $ring outer] inner $inner]
        set sidex [list [dict get $ring left] [dict get $ring right]]
    } else {
        lassign $inner ex1 ey1 ex2 ey2
        set guardrecord [dict create kind none]
        set sidex [list [expr {$leftx + $half}] [expr {$rightx - $half}]]
    }

    # the tie tracks run across the cell, joined at both sides
    foreach side {top bottom} {
        lassign [dict get $trackbox $side B] y1 y2
        rect metal2 $ex1 $y1 $ex2 $y2
        foreach x $sidex {
            via1 $x [expr {($y1 + $y2) / 2}]
        }
    }
    if {$guard eq "none"} {
        lassign [dict get $trackbox bottom B] y1
        lassign [dict get $trackbox top B] -> y2
        foreach x $sidex {
            rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        }
    }

    # each unit end up or down to its track
    set segments {}
    foreach slot $placed {
        lassign $slot row column x y instance group
        if {$group eq "dummy"} {
            set nets {top B bottom B}
        } else {
            set nets [dict get $ends $column]
        }
        dict for {side net} $nets {
            set track [expr {$net eq "B" ? "B" : $group}]
            lassign [dict get $trackbox $side $track] y1 y2
            if {$side eq "top"} {
                rect metal1 [expr {$x - $half}] $ty1 [expr {$x + $half}] $y2
            } else {
                rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $sy2
            }
            via1 $x [expr {($y1 + $y2) / 2}]
            if {$net ne "B"} {
                dict lappend segments $net [list $side $group $x]
            }
        }
    }

    # metal2 links between the ends of one net, the group's ends out to the ring
    set labels {}
    dict for {net pieces} $segments {
        lassign [lindex $pieces 0] side group
        lassign [dict get $trackbox $side $group] y1 y2
        set xs [lmap piece $pieces {lindex $piece 2}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $trackhalf}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $trackhalf}]
        if {[string match *_N $net]} {
            set x1 $ex1
            set labelbox [list $ex1 $y1 [expr {$ex1 + $rule(track)}] $y2]
        } elseif {[dict exists $highs $net]} {
            set x2 $ex2
            set labelbox [list [expr {$ex2 - $rule(track)}] $y1 $ex2 $y2]
        } else {
            set labelbox [list $x1 $y1 $x2 $y2]
        }
        rect metal2 $x1 $y1 $x2 $y2
        dict set labels $net $labelbox
    }
    lassign [dict get $trackbox bottom B] y1 y2
    dict set labels B [list $ex1 $y1 [expr {$ex1 + $rule(track)}] $y2]

    set index 1
    foreach port $ports {
        set use [expr {$port eq "B" ? "ground" : "signal"}]
        portlabel $port metal2 {*}[dict get $labels $port] $index $use
        incr index
    }

    savecell $outdir $name [dict get $unit name]
    return [dict create pitch $pitch slots $placed ends $ends series $series guard $guardrecord]
}

# Netlist and placement record beside the cell
proc dum::saveresarray {command outdir name device wnm lnm built counts tapcounts ports dummies} {
    set lines [list "* $name, written by $command" ".subckt $name [join $ports]"]
    set records {}
    foreach slot [dict get $built slots] {
        lassign $slot row column x y instance group
        if {$group eq "dummy"} {
            set nets {B B}
        } else {
            set ends [dict get $built ends $column]
            set nets [list [dict get $ends bottom] [dict get $ends top]]
        }
        lappend lines "X$instance [join $nets] B sky130_fd_pr__$device l=[um $lnm]"
        lappend records [dict create row $row column $column x $x y $y group $group instance $instance]
    }
    lappend lines ".ends $name"

    set series {}
    dict for {group columns} [dict get $built series] {
        lappend series $group [json::write array {*}[lmap column $columns {
            json::write string unit_0_$column
        }]]
    }
    set record [dict create cell $name primitive resarray device $device w $wnm l $lnm \
        pitchx [dict get $built pitch] pitchy 0 dummies $dummies dummyrows 0 \
        groups $counts slots $records ports $ports guard [dict get $built guard]]
    set extra [list series [json::write object {*}$series] taps [json::write object {*}$tapcounts]]
    set text [recordtext $record $extra]

    writefiles [dict create \
        [file join $outdir $name.spice] "[join $lines \n]\n" \
        [file join $outdir $name.place.json] $text]
}
