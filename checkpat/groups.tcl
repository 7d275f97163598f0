# checkpat proof 2: groups and centroids

# A group's port name, from the record's names or the letter itself
proc checkpat::portname {names group} {
    if {[dict exists $names $group]} {
        return [dict get $names $group]
    }
    return $group
}

# "A", or "A (D1)" where the group's name is not its letter
proc checkpat::grouplabel {names group} {
    set name [portname $names $group]
    if {$name eq $group} {
        return $group
    }
    return "$group (D$name)"
}

# The group whose port with this prefix (D or S) a node is, or nothing. A
# record without names has the letters as names.
proc checkpat::portgroup {names named prefix node} {
    if {!$named} {
        if {[regexp "^${prefix}(\[A-Z\])\$" $node -> group]} {
            return $group
        }
        return {}
    }
    dict for {group name} $names {
        if {$node eq "$prefix$name"} {
            return $group
        }
    }
    return {}
}

proc checkpat::drainport {names group} {
    return "port D[portname $names $group]"
}

proc checkpat::resistorports {group} {
    return "ports ${group}_*"
}

# Proof 2: groups from the extracted drains, then their centroids. A unit's
# group is the one whose drain port it reaches, and its other diffusion must
# be on the shared source or on its own group's source.
proc checkpat::provegroups {record units owner ports tie} {
    variable grid
    variable source
    variable gate
    set named [dict exists $record names]
    set names [expr {$named ? [dict get $record names] : {}}]
    set drainports [lmap group [lsort [dict keys [dict get $record groups]]] {string cat D [portname $names $group]}]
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

        # the drain is the one diffusion on a group's drain port
        set drains {}
        foreach node $diffusions {
            set group [portgroup $names $named D $node]
            if {$group ne "" && $node in $ports} {
                lappend drains $node $group
            }
        }
        if {[llength $diffusions] != 2 || [llength $drains] != 2} {
            fail groups "$instance has its gate on $gatenode and its diffusions on [join $diffusions { and }], so it is neither a dummy tied to $tie nor a unit between a source and one drain port of a group ([join $drainports {, }])"
        }
        lassign $drains drain group
        set other [lindex $diffusions [expr {1 - [lsearch -exact $diffusions $drain]}]]
        set label [grouplabel $names $group]
        set own $source[portname $names $group]
        if {($other ne $source && $other ne $own) || $other ni $ports} {
            set sourcegroup [portgroup $names $named $source $other]
            if {$sourcegroup ne "" && $other in $ports} {
                fail groups "$instance is in group $label but has its source on $other, the source of group [grouplabel $names $sourcegroup]"
            }
            fail groups "$instance is in group $label but has its other diffusion on $other, not on $source or $own"
        }
        if {$gatenode ne $gate && $gatenode ne "$gate[portname $names $group]"} {
            fail groups "$instance is in group $label but has its gate on $gatenode, not on $gate or $gate[portname $names $group]"
        }
        dict set units $instance group $group
        dict set units $instance source $other
        dict lappend groups $group $instance
    }

    # one source for each group
    dict for {group members} $groups {
        set nodes [lsort -unique [lmap instance $members {dict get $units $instance source}]]
        if {[llength $nodes] > 1} {
            fail groups "group [grouplabel $names $group] has its sources on [join $nodes { and }]"
        }
    }
    return [list $units $groups]
}

# Group counts against the expectation, once every unit has its group
proc checkpat::countgroups {expect units groups describe origin {names {}}} {
    set counts [comparecounts $expect $groups $describe $names]
    set dummies [llength [lsearch -all -exact [lmap {instance unit} $units {dict get $unit group}] dummy]]
    set dummytext [counted $dummies dummy dummies]

    # dummies between the units of a row
    set inside 0
    dict for {row members} [rowsof $units] {
        set row [lmap instance $members {dict get $units $instance group}]
        set first [lsearch -not -exact $row dummy]
        set last [expr {[llength $row] - 1 - [lsearch -not -exact [lreverse $row] dummy]}]
        if {$first >= 0} {
            incr inside [llength [lsearch -all -exact [lrange $row $first $last] dummy]]
        }
    }
    if {$inside > 0} {
        append dummytext " ($inside inside a row)"
    }
    pass groups "from $origin, [join $counts {, }] and $dummytext, as expected"
}

# counts against the expectation
proc checkpat::comparecounts {expect groups describe {names {}}} {
    set expected [dict get $expect groups]
    foreach group [lsort [dict keys $groups]] {
        if {![dict exists $expected $group]} {
            fail groups "the layout has group $group ([{*}$describe $group]), which the expectation does not know"
        }
    }
    set counts {}
    foreach group [lsort [dict keys $expected]] {
        set count [expr {[dict exists $groups $group] ? [llength [dict get $groups $group]] : 0}]
        if {$count != [dict get $expected $group]} {
            fail groups "group [grouplabel $names $group] has $count units in the layout, the expectation says [dict get $expected $group]"
        }
        lappend counts "[grouplabel $names $group] $count"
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
proc checkpat::provecentroids {units groups {names {}}} {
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
        say [format "group %s: %s, centroid x %s nm, y %s nm" [grouplabel $names $group] [counted $count unit] \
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
        format "%s at x %s, y %s" [grouplabel $names $group] [ratio $sumx [expr {2 * $count}]] [ratio $sumy [expr {2 * $count}]]
    }]
    if {$apart} {
        fail centroids "the group centroids do not coincide: [join $places {, }] (nm)"
    }
    pass centroids [format "every group at x %s nm, y %s nm" \
        [ratio $sumx0 [expr {2 * $count0}]] [ratio $sumy0 [expr {2 * $count0}]]]
}

# The record's groups, counts and sources must be what the layout holds
proc checkpat::compareslots {record units groups {names {}}} {
    variable source
    dict for {instance unit} $units {
        if {[dict get $unit group] ne [dict get $unit recorded]} {
            fail record "$instance is [dict get $unit group] in the layout, the record says [dict get $unit recorded]"
        }
    }
    set recorded [dict get $record groups]
    foreach group [lsort [dict keys $groups]] {
        set count [llength [dict get $groups $group]]
        if {![dict exists $recorded $group] || [dict get $recorded $group] != $count} {
            fail record "the record's groups ($recorded) do not give group [grouplabel $names $group] its $count units"
        }
    }
    foreach group [dict keys $recorded] {
        if {![dict exists $groups $group]} {
            fail record "the record's group [grouplabel $names $group] is not in the layout"
        }
    }

    # groups whose units are on a source of their own
    set split {}
    dict for {instance unit} $units {
        if {[dict exists $unit source] && [dict get $unit source] ne $source} {
            dict set split [dict get $unit group] 1
        }
    }
    set split [lsort [dict keys $split]]
    set listed [expr {[dict exists $record sources] ? [lsort [dict get $record sources]] : {}}]
    if {$split ne $listed} {
        set found [expr {[llength $split] ? [join [lmap group $split {grouplabel $names $group}] {, }] : "none"}]
        set said [expr {[llength $listed] ? [join [lmap group $listed {grouplabel $names $group}] {, }] : "none"}]
        fail record "the groups with a source of their own are $found in the layout, the record says $said"
    }
    if {[llength $split] > 0} {
        pass record "the record's groups, counts and own sources ([join [lmap group $split {grouplabel $names $group}] {, }]) agree with the layout"
        return
    }
    pass record "the record's groups and counts agree with the layout"
}
