# checkpat proof 2: groups and centroids

# Proof 2: groups from the extracted drains, then their centroids
proc checkpat::provegroups {record units owner ports tie} {
    variable grid
    variable source
    variable gate
    set groups {}
    dict for {instance unit} $units {
        set device [dict get $owner $instance]
        set parameters [dict get $device parameters]
        set w [expr {[dict get $parameters w] * $grid}]
        set l [expr {[dict get $parameters l] * $grid}]
        if {$w != [dict get $record w_nm] || $l != [dict get $record l_nm]} {
            fail groups "$instance extracts as w $w nm l $l nm, the record says w [dict get $record w_nm] nm l [dict get $record l_nm] nm"
        }
        set gatenode [dict get $device gate]
        set diffusions [dict get $device diffusions]
        dict set units $instance body [dict get $device body]

        set tied [expr {$gatenode eq $tie}]
        foreach node $diffusions {
            if {$node ne $tie} {
                set tied 0
            }
        }
        if {$tied} {
            dict set units $instance group dummy
            continue
        }
        set drains [lsearch -all -inline -not -exact $diffusions $source]
        if {[llength $diffusions] != 2 || [llength $drains] != 1 \
                || ![regexp {^D([A-Z])$} [lindex $drains 0] -> group] || [lindex $drains 0] ni $ports} {
            fail groups "$instance has its gate on $gatenode and its diffusions on [join $diffusions { and }], so it is neither a dummy tied to $tie nor a unit between $source and a drain port"
        }
        if {$gatenode ne $gate && $gatenode ne "$gate$group"} {
            fail groups "$instance drains to D$group but its gate is on $gatenode, not on $gate or $gate$group"
        }
        dict set units $instance group $group
        dict lappend groups $group $instance
    }
    return [list $units $groups]
}

# Group counts against the expectation, once every unit has its group
proc checkpat::countgroups {expect units groups portformat origin} {
    set counts [comparecounts $expect $groups $portformat]
    set dummies [llength [lsearch -all -exact [lmap {instance unit} $units {dict get $unit group}] dummy]]
    pass groups "from $origin, [join $counts {, }] and [counted $dummies dummy dummies], as expected"
}

# counts against the expectation
proc checkpat::comparecounts {expect groups portformat} {
    set expected [dict get $expect groups]
    foreach group [lsort [dict keys $groups]] {
        if {![dict exists $expected $group]} {
            fail groups "the layout has group $group ([format $portformat $group]), which the expectation does not know"
        }
    }
    set counts {}
    foreach group [lsort [dict keys $expected]] {
        set count [expr {[dict exists $groups $group] ? [llength [dict get $groups $group]] : 0}]
        if {$count != [dict get $expected $group]} {
            fail groups "group $group has $count units in the layout, the expectation says [dict get $expected $group]"
        }
        lappend counts "$group $count"
    }
    return $counts
}

# Proof 2 for resistors: a unit belongs to the group whose ports its ends
# reach through the other units of its string
proc checkpat::proveresgroups {units owner ports tie} {
    # units on each node, dummies apart
    set ends {}
    set onnode {}
    dict for {instance unit} $units {
        set device [dict get $owner $instance]
        set terminals [dict get $device diffusions]
        if {[llength $terminals] != 2} {
            fail groups "$instance extracts with [llength $terminals] ends, not two"
        }
        dict set units $instance body [dict get $device body]
        if {[lindex $terminals 0] eq $tie && [lindex $terminals 1] eq $tie} {
            dict set units $instance group dummy
            continue
        }
        if {$tie in $terminals} {
            fail groups "$instance has one end on the tie $tie and the other on [lsearch -inline -not -exact $terminals $tie]"
        }
        dict set ends $instance $terminals
        foreach node $terminals {
            dict lappend onnode $node $instance
        }
    }

    set groups {}
    dict for {instance terminals} $ends {
        set reached {}
        set seen [dict create $instance 1]
        set queue $terminals
        while {[llength $queue] > 0} {
            set node [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {$node in $ports} {
                dict set reached $node 1
                continue
            }
            foreach other [dict get $onnode $node] {
                if {![dict exists $seen $other]} {
                    dict set seen $other 1
                    lappend queue {*}[dict get $ends $other]
                }
            }
        }
        set names {}
        foreach port [lsort [dict keys $reached]] {
            if {![regexp {^([A-Za-z][A-Za-z0-9]*)_(P|N|T[0-9]+)$} $port -> group]} {
                fail groups "$instance reaches the port $port, which names no group end or tap"
            }
            dict set names $group 1
        }
        if {[dict size $names] != 1} {
            set what [expr {[dict size $reached] == 0 ? "no port" : "the ports [join [lsort [dict keys $reached]] {, }]"}]
            fail groups "$instance reaches $what, so it is in no one group"
        }
        set group [lindex [dict keys $names] 0]
        dict set units $instance group $group
        dict lappend groups $group $instance
    }
    return [list $units $groups]
}

# Group centroids coincide when every cross-multiplied sum agrees
proc checkpat::provecentroids {units groups} {
    set sums {}
    foreach group [lsort [dict keys $groups]] {
        set sumx 0
        set sumy 0
        foreach instance [dict get $groups $group] {
            incr sumx [dict get $units $instance doublex]
            incr sumy [dict get $units $instance doubley]
        }
        set count [llength [dict get $groups $group]]
        dict set sums $group [list $count $sumx $sumy]
        say [format "group %s: %d units, centroid x %s nm, y %s nm" $group $count \
            [ratio $sumx [expr {2 * $count}]] [ratio $sumy [expr {2 * $count}]]]
    }
    lassign [dict get $sums [lindex [dict keys $sums] 0]] count0 sumx0 sumy0
    set apart 0
    dict for {group sum} $sums {
        lassign $sum count sumx sumy
        if {$sumx * $count0 != $sumx0 * $count || $sumy * $count0 != $sumy0 * $count} {
            set apart 1
        }
    }
    set places [lmap {group sum} $sums {
        lassign $sum count sumx sumy
        format "%s at x %s, y %s" $group [ratio $sumx [expr {2 * $count}]] [ratio $sumy [expr {2 * $count}]]
    }]
    if {$apart} {
        fail centroids "the group centroids do not coincide: [join $places {, }] (nm)"
    }
    pass centroids [format "every group at x %s nm, y %s nm" \
        [ratio $sumx0 [expr {2 * $count0}]] [ratio $sumy0 [expr {2 * $count0}]]]
}

# The record's groups and counts must be what the layout holds
proc checkpat::compareslots {record units groups} {
    dict for {instance unit} $units {
        if {[dict get $unit group] ne [dict get $unit recorded]} {
            fail record "$instance is [dict get $unit group] in the layout, the record says [dict get $unit recorded]"
        }
    }
    set recorded [dict get $record groups]
    foreach group [lsort [dict keys $groups]] {
        set count [llength [dict get $groups $group]]
        if {![dict exists $recorded $group] || [dict get $recorded $group] != $count} {
            fail record "the record's groups ($recorded) do not give group $group its $count units"
        }
    }
    foreach group [dict keys $recorded] {
        if {![dict exists $groups $group]} {
            fail record "the record's group $group is not in the layout"
        }
    }
    pass record "the record's groups and counts agree with the layout"
}
