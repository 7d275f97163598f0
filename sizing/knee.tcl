# Knee of an ID-VDS sweep, the VDSAT that icsize's equation (9) is checked against.

# The knee is the lowest VDS from which every point of the sweep lies within
# tolerance (a fraction) of the straight line fitted by least squares to the
# saturation points between fitlow and fithigh.
proc knee {vds ids fitlow fithigh {tolerance 0.02}} {
    set count [llength $vds]
    if {$count < 3 || $count != [llength $ids]} {
        error "knee: the sweep needs at least three points and one current for each VDS"
    }
    foreach voltage $vds current $ids {
        if {![string is double -strict $voltage] || ![string is double -strict $current]} {
            error "knee: the sweep holds a value that is not a number"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $vds $i] <= [lindex $vds [expr {$i - 1}]]} {
            error "knee: VDS is not ascending"
        }
    }
    if {$fitlow >= $fithigh} {
        error "knee: the saturation region is empty"
    }

    # saturation line
    set xs {}
    set ys {}
    foreach voltage $vds current $ids {
        if {$voltage >= $fitlow && $voltage <= $fithigh} {
            lappend xs $voltage
            lappend ys $current
        }
    }
    set points [llength $xs]
    if {$points < 2} {
        error "knee: fewer than two points in the saturation region"
    }
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($points)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($points)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$ymean - $slope * $xmean}]

    # walk down from the top until a point leaves the band
    set found ""
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set voltage [lindex $vds $i]
        set line [expr {$offset + $slope * $voltage}]
        if {$line <= 0 || abs([lindex $ids $i] / $line - 1.0) > $tolerance} {
            break
        }
        set found $voltage
    }
    if {$found eq ""} {
        error "knee: the last point of the sweep is already off the saturation line"
    }
    if {$found == [lindex $vds 0]} {
        error "knee: the sweep never leaves the saturation line, so it starts above the knee"
    }
    return $found
}
