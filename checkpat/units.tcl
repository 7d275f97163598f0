# checkpat proof 1: units

# Proof 1: every slot is a unit of the recorded device at its recorded
# place, moved by the offset in nm of an array placed in a guard cell
proc checkpat::proveunits {record found dir {offset {0 0}}} {
    variable grid
    lassign $offset offsetx offsety
    set device [dict get $record device]
    set wnm [dict get $record w_nm]
    set lnm [dict get $record l_nm]
    set layer [channellayer $device]
    set resistor [isresistor $device]

    set slots {}
    foreach slot [dict get $record slots] {
        set instance [dict get $slot instance]
        if {![dict exists $found $instance]} {
            fail units "the record's $instance is not in the layout"
        }
        dict set slots $instance $slot
    }
    foreach instance [dict keys $found] {
        if {![dict exists $slots $instance]} {
            fail units "the layout's $instance (cell [dict get $found $instance def]) is not in the record"
        }
    }

    set units {}
    dict for {instance slot} $slots {
        set unit [dict get $found $instance]
        set generator [dict get $unit generator]
        if {$generator eq "" && ![file isfile [file join $dir [dict get $unit def].mag]]} {
            fail units "$instance is a [dict get $unit def], which has no file beside the layout"
        }
        if {![regexp {^sky130_fd_pr__(\S+)$} $generator -> kind]} {
            fail units "$instance (cell [dict get $unit def]) is no kit device cell, it has no gencell property"
        }
        set parameters [dict get $unit parameters]
        set count [expr {$resistor ? "nx" : "nf"}]
        if {[catch {
            set w [expr {round([dict get $parameters w] * 1000)}]
            set l [expr {round([dict get $parameters l] * 1000)}]
            set fingers [dict get $parameters $count]
        }]} {
            fail units "$instance (cell [dict get $unit def]) has no w, l and $count parameters"
        }
        if {$kind ne $device || $w != $wnm || $l != $lnm || $fingers != 1} {
            fail units "$instance is a $kind w $w nm l $l nm $count $fingers, the record names $device w $wnm nm l $lnm nm $count 1"
        }
        set box [channel $layer [dict get $unit bbox]]
        if {$box eq ""} {
            fail units "$instance has no $layer [expr {$resistor ? "body" : "channel"}]"
        }
        lassign $box x1 y1 x2 y2
        set size [list [expr {($x2 - $x1) * $grid}] [expr {($y2 - $y1) * $grid}]]
        if {$resistor} {
            # the generator draws the body a little shorter than l, between its contacts
            lassign [lsort -integer $size] short long
            if {$short != $wnm || $long > $lnm || $long < $lnm / 2} {
                fail units "$instance has a body of [join $size { by }] nm, not $wnm nm wide and up to $lnm nm long"
            }
        } elseif {$size ne [list $lnm $wnm] && $size ne [list $wnm $lnm]} {
            fail units "$instance has a channel of [join $size { by }] nm, not $lnm by $wnm nm"
        }
        # doubled nm, exact; the record rounds down to the grid
        set doublex [expr {($x1 + $x2) * $grid}]
        set doubley [expr {($y1 + $y2) * $grid}]
        set roundx [expr {(($x1 + $x2) / 2) * $grid - $offsetx}]
        set roundy [expr {(($y1 + $y2) / 2) * $grid - $offsety}]
        if {$roundx != [dict get $slot x_nm] || $roundy != [dict get $slot y_nm]} {
            fail units [format "%s has its channel centre at x %s nm, y %s nm, which the record would give as %d, %d, but it says %d, %d" \
                $instance [half [expr {$doublex - 2 * $offsetx}]] [half [expr {$doubley - 2 * $offsety}]] \
                $roundx $roundy [dict get $slot x_nm] [dict get $slot y_nm]]
        }
        dict set units $instance [dict create row [dict get $slot row] column [dict get $slot column] \
            channel $box doublex $doublex doubley $doubley recorded [dict get $slot group]]
    }

    # rows run left to right in column order, and upwards in row order
    set rows [rowsof $units]
    set previous {}
    foreach row [lsort -integer [dict keys $rows]] {
        set members [dict get $rows $row]
        set lastx {}
        set low {}
        set high {}
        foreach instance $members {
            set x [dict get $units $instance doublex]
            set y [dict get $units $instance doubley]
            if {$lastx ne "" && $x <= $lastx} {
                fail units "row $row of the record is not in left-to-right order at $instance"
            }
            set lastx $x
            set low [expr {$low eq "" ? $y : min($low, $y)}]
            set high [expr {$high eq "" ? $y : max($high, $y)}]
        }
        if {$previous ne "" && $low <= $previous} {
            fail units "row $row of the record is not above the row below it"
        }
        set previous $high
    }
    pass units "[counted [dict size $units] unit] of $device w $wnm nm l $lnm nm in [counted [dict size $rows] row], each at its recorded place"
    return $units
}

# row -> instances in column order
proc checkpat::rowsof {units} {
    set rows {}
    dict for {instance unit} $units {
        dict lappend rows [dict get $unit row] [list [dict get $unit column] $instance]
    }
    dict for {row members} $rows {
        dict set rows $row [lmap member [lsort -integer -index 0 $members] {lindex $member 1}]
    }
    return $rows
}
