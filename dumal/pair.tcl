# dum::pair: a common-centroid array of one unit a letter, a drain and a gate per group

namespace eval dum {}

proc dum::pair {args} {
    variable maxgroups
    set command dum::pair

    set defaults [dict create dev {} w {} l {} centroid {} dummies 1 \
        guard none force 0 name {} outdir $::dum::outdir]
    set options [options $command $args $defaults {dev w l centroid}]
    dict with options {}

    # checks, before anything is drawn
    lassign [checkunit $command $dev $w $l] wnm lnm
    set width [string length [lindex $centroid 0]]
    foreach line $centroid {
        if {![regexp {^[A-Z]+$} $line]} {
            fail $command "-centroid row \"$line\" must hold only the letters A to Z"
        }
        if {[string length $line] != $width} {
            fail $command "-centroid rows must have equal lengths, got [join [lmap line $centroid {string length $line}] {, }] ([join $centroid { }])"
        }
    }
    set groups [lsort -unique [split [join $centroid ""] ""]]
    if {[llength $groups] < 2} {
        fail $command "-centroid \"$centroid\" has [llength $groups] group, a pair needs at least two"
    }
    if {[llength $groups] > $maxgroups} {
        fail $command "-centroid has [llength $groups] groups, at most $maxgroups are supported"
    }
    set dummies [checkarray $command $dev $dummies $guard $force]
    if {$name eq ""} {
        set name [string map {. p} "pair_${dev}_w[um $wnm]_l[um $lnm]_[join $centroid _]"]
    }
    checkname $command $name

    # the first row of -centroid is the lowest
    set active [lmap line $centroid {split $line ""}]
    if {!$force} {
        checkrows $command $active $groups
        checkcentroids $command $active
    }
    set dummyrows [expr {[llength $active] > 1 ? $dummies : 0}]
    set columns [expr {$width + 2 * $dummies}]
    set rows [lrepeat $dummyrows [lrepeat $columns dummy]]
    foreach slots $active {
        lappend rows [concat [lrepeat $dummies dummy] $slots [lrepeat $dummies dummy]]
    }
    lappend rows {*}[lrepeat $dummyrows [lrepeat $columns dummy]]

    set drains [lmap group $groups {string cat D $group}]
    set gates [lmap group $groups {string cat G $group}]
    set ports [concat $drains $gates S B]
    set terminals {}
    foreach group $groups drain $drains gate $gates {
        dict set terminals $group [list $drain $gate S]
    }

    file mkdir $outdir
    set built [drawarray $command $outdir $name $dev $wnm $lnm $rows $terminals \
        [concat S $drains B] $gates $ports $guard]
    savearray $command $outdir $name pair $dev $wnm $lnm $built $terminals $ports $dummies $dummyrows
    return $name
}

# A group that misses some rows has its row centroid pulled towards the rows
# it is in; say so before the general centroid check does
proc dum::checkrows {command rows groups} {
    set count [llength $rows]
    set middle [expr {($count - 1) / 2.0}]
    foreach group $groups {
        set found {}
        set sum 0
        set units 0
        set row 0
        foreach slots $rows {
            set here [llength [lsearch -all -exact $slots $group]]
            if {$here > 0} {
                lappend found $row
                incr sum [expr {$here * $row}]
                incr units $here
            }
            incr row
        }
        if {[llength $found] < $count && $sum * 2 != ($count - 1) * $units} {
            fail $command [format "group %s is only in row %s of rows 0 to %d, which puts its centroid on row %g instead of %g (use -force 1 to build it anyway)" \
                $group [join $found { and }] [expr {$count - 1}] [expr {double($sum) / $units}] $middle]
        }
    }
}
