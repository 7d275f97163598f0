# dum::mirror: a row of current-mirror units in a common-centroid order

namespace eval dum {}

proc dum::mirror {args} {
    variable maxgroups
    set command dum::mirror

    set defaults [dict create dev {} w {} l {} ratio {} pattern {} dummies 1 \
        guard none force 0 name {} outdir $::dum::outdir]
    set options [options $command $args $defaults {dev w l ratio}]
    dict with options {}

    # checks, before anything is drawn
    lassign [checkunit $command $dev $w $l] wnm lnm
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
    set dummies [checkarray $command $dev $dummies $guard $force]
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
    set drains [lmap group $groups {string cat D $group}]
    set ports [concat $drains G S B]
    set terminals {}
    foreach group $groups drain $drains {
        dict set terminals $group [list $drain G S]
    }

    file mkdir $outdir
    set built [drawarray $command $outdir $name $dev $wnm $lnm [list $slots] $terminals \
        [concat S $drains B] G $ports $guard]
    savearray $command $outdir $name mirror $dev $wnm $lnm $built $terminals $ports $dummies 0
    return $name
}
