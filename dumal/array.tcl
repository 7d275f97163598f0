# Rows of unit devices on one pitch, with their tracks, straps and ring

namespace eval dum {}

# Draw an array and save the cell. Rows are listed bottom first, each a list
# of group letters or "dummy", all of one length. Terminals maps each group
# to the tracks of its drain, gate and source. Below holds the source and
# drain tracks under every row with the tie last, above the gate tracks over
# it. Every unit has its source on the left contact and its drain on the right.
proc dum::drawarray {command outdir name device wnm lnm rows terminals below above ports guard} {
    variable rule
    set unit [unitcell $device $wnm $lnm]
    lassign [dict get $unit diff] dx1 dy1 dx2 dy2
    lassign [dict get $unit left] lx1 ly1 lx2 ly2
    lassign [dict get $unit right] rx1 ry1 rx2 ry2
    lassign [dict get $unit gate] gx1 gy1 gx2 gy2
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    set tie [lindex $below end]

    set pitch [expr {$dx2 - $dx1 + $rule(diff_gap)}]
    set pitch [expr {(($pitch + 9) / 10) * 10}]
    set half [expr {$rule(m1_strip) / 2}]
    set sourcex [expr {(($lx1 + $lx2) / 10) * 5}]
    set drainx [expr {(($rx1 + $rx2) / 10) * 5}]

    # tracks of one row, relative to its channel centre
    set trackpitch [expr {$rule(track) + $rule(track_space)}]
    set index 0
    foreach track $below {
        set top [expr {$dy1 - $rule(track_gap) - $index * $trackpitch}]
        dict set trackbox $track [list [expr {$top - $rule(track)}] $top]
        incr index
    }
    # the first gate track lies on the gate contacts
    set index 0
    foreach track $above {
        set bottom [expr {$gy1 + $index * $trackpitch}]
        dict set trackbox $track [list $bottom [expr {$bottom + $rule(bus)}]]
        incr index
    }
    set lowest [lindex [dict get $trackbox $tie] 0]
    set highest [expr {max([lindex [dict get $trackbox [lindex $above end]] 1], $gy2, $by2)}]
    set pitchy 0
    if {[llength $rows] > 1} {
        set pitchy [expr {$highest - $lowest + $rule(row_gap)}]
        set pitchy [expr {(($pitchy + 9) / 10) * 10}]
    }

    newcell $command $name

    # units
    set placed {}
    set row 0
    foreach slots $rows {
        set y [expr {$row * $pitchy}]
        set column 0
        foreach group $slots {
            set x [expr {$column * $pitch}]
            set instance unit_${row}_$column
            placeunit $unit $instance $x $y
            lappend placed [list $row $column $x $y $instance $group]
            incr column
        }
        incr row
    }
    set lastrow [expr {[llength $rows] - 1}]
    set top [expr {$lastrow * $pitchy}]
    set leftx $bx1
    set rightx [expr {([llength [lindex $rows 0]] - 1) * $pitch + $bx2}]

    # straps on the left join each track of every row
    set tracks [concat $below $above]
    set straps {}
    set edgex $leftx
    if {$lastrow > 0} {
        set strappitch [expr {$rule(m1_strip) + $rule(track_space)}]
        set index 0
        foreach track $tracks {
            set x [expr {$leftx - $rule(strap_gap) - $half - $index * $strappitch}]
            dict set straps $track $x
            set edgex [expr {$x - $half}]
            incr index
        }
    }

    # ring
    set inner [list [expr {$edgex - $rule(ring_gap)}] [expr {$lowest - $rule(ring_gap)}] \
        [expr {$rightx + $rule(ring_gap)}] [expr {$top + $highest + $rule(ring_gap)}]]
    if {$guard ne "none"} {
        set ring [ring $guard {*}$inner]
        lassign [dict get $ring outer] ex1 ey1 ex2 ey2
        set guardrecord [dict create kind $guard tie $tie outer [dict get $ring outer] inner $inner]
    } else {
        lassign $inner ex1 ey1 ex2 ey2
        set guardrecord [dict create kind none]
    }
    if {[string match p* $device]} {
        rect nwell [expr {$ex1 - $rule(well_edge)}] [expr {$ey1 - $rule(well_edge)}] \
            [expr {$ex2 + $rule(well_edge)}] [expr {$ey2 + $rule(well_edge)}]
    }

    # metal2 tracks across the cell, the tie also on the ring
    for {set row 0} {$row <= $lastrow} {incr row} {
        set y [expr {$row * $pitchy}]
        dict for {track span} $trackbox {
            lassign $span y1 y2
            rect metal2 $ex1 [expr {$y + $y1}] $ex2 [expr {$y + $y2}]
            if {[dict exists $straps $track]} {
                via1 [dict get $straps $track] [expr {$y + ($y1 + $y2) / 2}]
            }
        }
        if {$guard ne "none"} {
            lassign [dict get $trackbox $tie] y1 y2
            via1 [dict get $ring left] [expr {$y + ($y1 + $y2) / 2}]
            via1 [dict get $ring right] [expr {$y + ($y1 + $y2) / 2}]
        }
    }
    dict for {track x} $straps {
        lassign [dict get $trackbox $track] y1 y2
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$top + $y2}]
    }

    # One gate track: a metal1 bus over each run of adjacent active units.
    # A bus across a dummy inside the row would short G to the tie, and every
    # active unit reaches the track through its own via anyway.
    if {[llength $above] == 1} {
        lassign [dict get $trackbox $above] busy1 busy2
        set runs {}
        set previous {}
        foreach slot $placed {
            lassign $slot row column x y instance group
            if {$group eq "dummy"} {
                set previous {}
                continue
            }
            if {$previous eq $row} {
                lset runs end 2 $x
            } else {
                lappend runs [list $y $x $x]
            }
            set previous $row
        }
        foreach run $runs {
            lassign $run y firstx lastx
            rect metal1 [expr {$firstx + min($gx1, -$half)}] [expr {$y + $busy1}] \
                [expr {$lastx + max($gx2, $half)}] [expr {$y + $busy2}]
        }
    }

    foreach slot $placed {
        lassign $slot row column x y instance group
        if {$group eq "dummy"} {
            # gate, source and drain all on the tie
            rect metal1 [expr {$x + min($lx1, $sourcex - $half)}] [expr {$y + $dy1}] \
                [expr {$x + max($rx2, $drainx + $half)}] [expr {$y + $gy2}]
            lassign [dict get $trackbox $tie] y1 y2
            rect metal1 [expr {$x - $half}] [expr {$y + $y1}] [expr {$x + $half}] [expr {$y + $dy1 + 100}]
            via1 $x [expr {$y + ($y1 + $y2) / 2}]
            continue
        }
        lassign [dict get $terminals $group] drain gate source

        # gate contact up to its track
        lassign [dict get $trackbox $gate] y1 y2
        rect metal1 [expr {$x - $half}] [expr {$y + $gy1}] [expr {$x + $half}] [expr {$y + $y2}]
        via1 $x [expr {$y + ($y1 + $y2) / 2}]

        # contact strips run down at their own width, widened only at the via
        foreach {strip contactx track} [list [list $lx1 $lx2] $sourcex $source [list $rx1 $rx2] $drainx $drain] {
            lassign [dict get $trackbox $track] y1 y2
            lassign $strip sx1 sx2
            set cx [expr {$x + $contactx}]
            rect metal1 [expr {$x + $sx1}] [expr {$y + $y1}] [expr {$x + $sx2}] [expr {$y + $dy1 + 100}]
            rect metal1 [expr {$cx - $half}] [expr {$y + $y1}] [expr {$cx + $half}] [expr {$y + $y2}]
            via1 $cx [expr {$y + ($y1 + $y2) / 2}]
        }
    }

    # ports on metal2 at the left edge of the lowest row with active units
    set labelrow [lindex [lsearch -not -exact -index 5 -inline $placed dummy] 0]
    set labely [expr {$labelrow * $pitchy}]
    set labelx2 [expr {$ex1 + $rule(track)}]
    set tieuse [expr {[string match p* $device] ? "power" : "ground"}]
    set index 1
    foreach port $ports {
        lassign [dict get $trackbox $port] y1 y2
        set use [expr {$port eq $tie ? $tieuse : "signal"}]
        portlabel $port metal2 $ex1 [expr {$labely + $y1}] $labelx2 [expr {$labely + $y2}] $index $use
        incr index
    }

    savecell $outdir $name [dict get $unit name]
    return [dict create pitch $pitch pitchy $pitchy slots $placed guard $guardrecord]
}

# Netlist and placement record of a drawn array, beside its cell. Extra
# holds record fields of the primitive's own, as key and JSON text.
proc dum::savearray {command outdir name primitive device wnm lnm built terminals ports dummies dummyrows {extra {}}} {
    set tie [lindex $ports end]
    set devices {}
    set records {}
    set counts {}
    foreach slot [dict get $built slots] {
        lassign $slot row column x y instance group
        if {$group eq "dummy"} {
            lappend devices [list $instance $tie $tie $tie $tie $device $wnm $lnm]
        } else {
            lappend devices [list $instance {*}[dict get $terminals $group] $tie $device $wnm $lnm]
            dict incr counts $group
        }
        lappend records [dict create row $row column $column x $x y $y group $group instance $instance]
    }
    set groups {}
    foreach group [lsort [dict keys $counts]] {
        dict set groups $group [dict get $counts $group]
    }
    set record [dict create cell $name primitive $primitive device $device w $wnm l $lnm \
        pitchx [dict get $built pitch] pitchy [dict get $built pitchy] \
        dummies $dummies dummyrows $dummyrows groups $groups \
        slots $records ports $ports guard [dict get $built guard]]

    writefiles [dict create \
        [file join $outdir $name.spice] [netlisttext $command $name $ports $devices] \
        [file join $outdir $name.place.json] [recordtext $record $extra]]
}
