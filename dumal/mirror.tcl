# dum::mirror: a row of current-mirror units in a common-centroid order

namespace eval dum {}

proc dum::mirror {args} {
    variable outdir
    variable maxgroups
    set command dum::mirror

    set defaults [dict create dev {} w {} l {} ratio {} pattern {} dummies 1 \
        guard none force 0 name {} outdir $outdir]
    set options [options $command $args $defaults {dev w l ratio}]
    dict with options {}

    # checks, before anything is drawn
    checkdevice $command $dev
    set wnm [checksize $command w $w]
    set lnm [checksize $command l $l]
    checkmodel $command $dev $wnm $lnm
    if {$pattern eq ""} {
        fail $command "-pattern is empty, give one letter per slot group (for example ABCCBA)"
    }
    if {![regexp {^[A-Z]+$} $pattern]} {
        fail $command "-pattern \"$pattern\" must hold only the letters A to Z"
    }
    set ratios [groupratios $command $pattern $ratio]
    if {[dict size $ratios] > $maxgroups} {
        fail $command "-pattern has [dict size $ratios] groups, at most $maxgroups are supported"
    }
    set dummies [checkcount $command dummies $dummies 0]
    checkguard $command $guard $dev
    if {$force ni {0 1}} {
        fail $command "-force must be 0 or 1, got \"$force\""
    }
    if {$name eq ""} {
        set name [string map {. p} "mirror_${dev}_w[um $wnm]_l[um $lnm]_r[join $ratio {}]_$pattern"]
    }
    checkname $command $name

    # slots along the row
    set active {}
    foreach letter [split $pattern ""] {
        lappend active {*}[lrepeat [dict get $ratios $letter] $letter]
    }
    if {!$force} {
        checkcentroids $command [list $active]
    }
    set slots [concat [lrepeat $dummies dummy] $active [lrepeat $dummies dummy]]
    set groups [dict keys $ratios]
    set ports [concat [lmap group $groups {string cat D $group}] G S B]

    file mkdir $outdir
    set built [drawrow $outdir $name $dev $wnm $lnm $slots $groups $guard]

    set devices {}
    set records {}
    foreach slot [dict get $built slots] {
        lassign $slot column x instance group
        if {$group eq "dummy"} {
            lappend devices [list $instance B B B B $dev $wnm $lnm]
        } else {
            lappend devices [list $instance D$group G S B $dev $wnm $lnm]
        }
        lappend records [dict create row 0 column $column x $x y 0 group $group instance $instance]
    }
    set counts {}
    foreach group $groups {
        dict set counts $group [llength [lsearch -all $active $group]]
    }
    set record [dict create cell $name primitive mirror device $dev w $wnm l $lnm \
        pitchx [dict get $built pitch] pitchy 0 dummies $dummies groups $counts \
        slots $records ports $ports guard [dict get $built guard]]

    writefiles [dict create \
        [file join $outdir $name.spice] [netlisttext $command $name $ports $devices] \
        [file join $outdir $name.place.json] [recordtext $record]]
    return $name
}

# Draw one row of units with its buses, tracks and ring, and save the cell.
# Every unit has its source on the left contact and its drain on the right.
proc dum::drawrow {outdir name device wnm lnm slots groups guard} {
    variable rule
    set unit [unitcell $device $wnm $lnm]
    lassign [dict get $unit diff] dx1 dy1 dx2 dy2
    lassign [dict get $unit left] lx1 ly1 lx2 ly2
    lassign [dict get $unit right] rx1 ry1 rx2 ry2
    lassign [dict get $unit gate] gx1 gy1 gx2 gy2
    lassign [dict get $unit bbox] bx1 by1 bx2 by2

    set pitch [expr {$dx2 - $dx1 + $rule(diff_gap)}]
    set pitch [expr {(($pitch + 9) / 10) * 10}]
    set half [expr {$rule(m1_strip) / 2}]
    set sourcex [expr {(($lx1 + $lx2) / 10) * 5}]
    set drainx [expr {(($rx1 + $rx2) / 10) * 5}]

    # tracks below the row: source, one per group, then the tie
    set tracks [concat S [lmap group $groups {string cat D $group}] B]
    set trackpitch [expr {$rule(track) + $rule(track_space)}]
    set index 0
    foreach track $tracks {
        set top [expr {$dy1 - $rule(track_gap) - $index * $trackpitch}]
        dict set trackbox $track [list [expr {$top - $rule(track)}] $top]
        incr index
    }
    set lowest [lindex [dict get $trackbox B] 0]
    set busy1 $gy1
    set busy2 [expr {$gy1 + $rule(bus)}]

    if {[cellname list exists $name] ni {0 {}}} {
        cellname delete $name
    }
    cellname create $name
    load $name -silent
    snap internal

    # units
    set placed {}
    set column 0
    foreach group $slots {
        set x [expr {$column * $pitch}]
        set instance unit_0_$column
        placeunit $unit $instance $x 0
        lappend placed [list $column $x $instance $group]
        incr column
    }
    set first [lsearch -not -exact -index 3 $placed dummy]
    set last [lsearch -not -exact -index 3 -all $placed dummy]
    set last [lindex $last end]
    set leftx [expr {[lindex $placed 0 1] + $bx1}]
    set rightx [expr {[lindex $placed end 1] + $bx2}]

    # ring
    set top [expr {max($busy2, $gy2, $by2)}]
    set inner [list [expr {$leftx - $rule(ring_gap)}] [expr {$lowest - $rule(ring_gap)}] \
        [expr {$rightx + $rule(ring_gap)}] [expr {$top + $rule(ring_gap)}]]
    if {$guard ne "none"} {
        set ring [ring $guard {*}$inner]
        lassign [dict get $ring outer] ex1 ey1 ex2 ey2
        set guardrecord [dict create kind $guard tie B outer [dict get $ring outer] inner $inner]
    } else {
        lassign $inner ex1 ey1 ex2 ey2
        set guardrecord [dict create kind none]
    }
    if {[string match p* $device]} {
        rect nwell [expr {$ex1 - $rule(well_edge)}] [expr {$ey1 - $rule(well_edge)}] \
            [expr {$ex2 + $rule(well_edge)}] [expr {$ey2 + $rule(well_edge)}]
    }

    # metal2 tracks across the cell
    dict for {track span} $trackbox {
        lassign $span y1 y2
        rect metal2 $ex1 $y1 $ex2 $y2
    }
    rect metal2 $ex1 $busy1 $ex2 $busy2
    if {$guard ne "none"} {
        lassign [dict get $trackbox B] y1 y2
        via1 [dict get $ring left] [expr {($y1 + $y2) / 2}]
        via1 [dict get $ring right] [expr {($y1 + $y2) / 2}]
    }

    # gate bus over the active units
    set firstx [lindex $placed $first 1]
    set lastx [lindex $placed $last 1]
    rect metal1 [expr {$firstx + min($gx1, -$half)}] $busy1 [expr {$lastx + max($gx2, $half)}] $busy2
    set busy [expr {($busy1 + $busy2) / 2}]

    foreach slot $placed {
        lassign $slot column x instance group
        if {$group eq "dummy"} {
            # gate, source and drain all on the tie
            rect metal1 [expr {$x + min($lx1, $sourcex - $half)}] $dy1 \
                [expr {$x + max($rx2, $drainx + $half)}] $gy2
            lassign [dict get $trackbox B] y1 y2
            rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$dy1 + 100}]
            via1 $x [expr {($y1 + $y2) / 2}]
            continue
        }
        via1 $x $busy
        # contact strips run down at their own width, widened only at the via
        foreach {strip contactx track} [list [list $lx1 $lx2] $sourcex S [list $rx1 $rx2] $drainx D$group] {
            lassign [dict get $trackbox $track] y1 y2
            lassign $strip sx1 sx2
            set cx [expr {$x + $contactx}]
            rect metal1 [expr {$x + $sx1}] $y1 [expr {$x + $sx2}] [expr {$dy1 + 100}]
            rect metal1 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
            via1 $cx [expr {($y1 + $y2) / 2}]
        }
    }

    # ports on metal2 at the left edge
    set index 1
    set labelx2 [expr {$ex1 + $rule(track)}]
    foreach track [concat [lrange $tracks 1 end-1] G S B] {
        if {$track eq "G"} {
            set span [list $busy1 $busy2]
        } else {
            set span [dict get $trackbox $track]
        }
        portlabel $track metal2 $ex1 [lindex $span 0] $labelx2 [lindex $span 1] $index
        incr index
    }

    # save the unit beside the cell
    # saved from inside the folder so that the cell names its units without a path
    set unitname [dict get $unit name]
    set here [pwd]
    cd $outdir
    try {
        load $unitname -silent
        save $unitname
        load $name -silent
        select top cell
        save $name
    } finally {
        cd $here
    }
    return [dict create pitch $pitch slots $placed guard $guardrecord]
}
