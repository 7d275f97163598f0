# dum::mirror: rows of current-mirror units in a common-centroid order

namespace eval dum {}

proc dum::mirror {args} {
    variable maxgroups
    set command dum::mirror

    set defaults [dict create dev {} w {} l {} ratio {} pattern {} sources {} names {} \
        dummies 1 guard none force 0 name {} outdir $::dum::outdir]
    set options [options $command $args $defaults {dev w l ratio}]
    dict with options {}

    # checks, before anything is drawn
    lassign [checkunit $command $dev $w $l] wnm lnm
    set lines [patternrows $command $pattern]
    set ratios [groupratios $command [string map {. {}} [join $lines ""]] $ratio]
    if {[dict size $ratios] > $maxgroups} {
        fail $command "-pattern has [dict size $ratios] groups, at most $maxgroups are supported"
    }
    set groups [dict keys $ratios]
    set split [checksources $command $sources $groups]
    set portnames [checknames $command $names $groups $split]
    set dummies [checkarray $command $dev $dummies $guard $force]
    if {$name eq ""} {
        set name [string map {. p} "mirror_${dev}_w[um $wnm]_l[um $lnm]_r[join $ratio {}]"]
        append name _[string map {. x} [join $lines _]]
        if {[llength $split] > 0} {
            append name _s[join $split ""]
        }
        if {$portnames ne $groups} {
            append name _n[join $portnames _]
        }
    }
    checkname $command $name

    # slots of each row, the first row the lowest
    set active {}
    foreach line $lines {
        set slots {}
        foreach letter [split $line ""] {
            if {$letter eq "."} {
                lappend slots dummy
            } else {
                lappend slots {*}[lrepeat [dict get $ratios $letter] $letter]
            }
        }
        lappend active $slots
    }
    set lengths [lmap slots $active {llength $slots}]
    if {[llength [lsort -unique $lengths]] > 1} {
        fail $command "-pattern rows come out at [join $lengths {, }] slots with -ratio {$ratio}, all rows must be of one length (. is one slot)"
    }
    if {!$force} {
        checkrows $command $active $groups
        checkcentroids $command $active
    }
    set dummyrows [expr {[llength $active] > 1 ? $dummies : 0}]
    set columns [expr {[lindex $lengths 0] + 2 * $dummies}]
    set rows [lrepeat $dummyrows [lrepeat $columns dummy]]
    foreach slots $active {
        lappend rows [concat [lrepeat $dummies dummy] $slots [lrepeat $dummies dummy]]
    }
    lappend rows {*}[lrepeat $dummyrows [lrepeat $columns dummy]]

    # ports and the tracks of each group
    set drains [lmap portname $portnames {string cat D $portname}]
    set shared [expr {[llength $split] < [llength $groups] ? "S" : ""}]
    set sources {}
    set terminals {}
    foreach group $groups portname $portnames drain $drains {
        set source S
        if {$group in $split} {
            set source S$portname
            lappend sources $source
        }
        dict set terminals $group [list $drain G $source]
    }
    set ports [concat $drains G $shared $sources B]
    set named {}
    foreach group $groups portname $portnames {
        lappend named $group [json::write string $portname]
    }
    set extra [list names [json::write object {*}$named] \
        sources [json::write array {*}[lmap group $split {json::write string $group}]]]

    file mkdir $outdir
    set built [drawarray $command $outdir $name $dev $wnm $lnm $rows $terminals \
        [concat $shared $sources $drains B] G $ports $guard]
    savearray $command $outdir $name mirror $dev $wnm $lnm $built $terminals $ports $dummies $dummyrows $extra
    return $name
}

# Rows of a pattern, the lowest first, each of letters and . for an inner dummy
proc dum::patternrows {command pattern} {
    if {[catch {llength $pattern} count] || $count == 0} {
        set reason [expr {[string trim $pattern] eq "" ? "is empty" : "\"$pattern\" is not a list of rows"}]
        fail $command "-pattern $reason, give one letter per slot group (for example ABCCBA)"
    }
    foreach line $pattern {
        if {![regexp {^[A-Z.]+$} $line]} {
            set other [regsub -all {[A-Z.]} $line {}]
            set reason [expr {$line eq "" ? "is an empty row" : "has \"[string index $other 0]\""}]
            fail $command "-pattern \"$line\" $reason, but besides . for an inner dummy it must hold only the letters A to Z"
        }
    }
    if {[regexp {^[.\s]*$} [join $pattern ""]]} {
        fail $command "-pattern \"$pattern\" holds only inner dummies, give at least one group letter"
    }
    return $pattern
}

# The groups with a source of their own, from letters written as one word
# (ACD) or as a list ({A C D}), in alphabetical order
proc dum::checksources {command sources groups} {
    if {[catch {join $sources ""} letters]} {
        fail $command "-sources \"$sources\" is neither a word nor a list of letters"
    }
    set split {}
    foreach letter [split $letters ""] {
        if {![regexp {^[A-Z]$} $letter]} {
            fail $command "-sources \"$sources\" holds \"$letter\", give group letters (for example ACD or {A C D})"
        }
        if {$letter ni $groups} {
            fail $command "-sources names group $letter, which is not in the pattern (its groups are [join $groups {, }])"
        }
        if {$letter in $split} {
            fail $command "-sources lists group $letter twice"
        }
        lappend split $letter
    }
    return [lsort $split]
}

# Port names of the groups in alphabetical order of their letters, the
# letters themselves by default. A lone group can take the empty name,
# which gives it the ports D and S.
proc dum::checknames {command names groups split} {
    if {[catch {llength $names} count]} {
        fail $command "-names \"$names\" is not a list"
    }
    if {$count == 0} {
        return $groups
    }
    if {$count != [llength $groups]} {
        fail $command "-names has $count entries but the pattern has [llength $groups] groups ([join $groups {, }])"
    }
    set given {}
    foreach portname $names group $groups {
        if {$portname eq ""} {
            if {[llength $groups] > 1} {
                fail $command "-names gives group $group an empty name, which only a lone group can take"
            }
            if {$group in $split} {
                fail $command "-names gives group $group an empty name and -sources a source of its own, whose port would be S like a shared source"
            }
        } elseif {![regexp {^[A-Za-z0-9]+$} $portname]} {
            fail $command "-names gives group $group the name \"$portname\", which must hold only letters and digits"
        }
        if {[dict exists $given $portname]} {
            fail $command "-names gives \"$portname\" to both group [dict get $given $portname] and group $group"
        }
        dict set given $portname $group
    }
    set names [lrange $names 0 end]

    # netlists do not tell ports apart by case
    set ports {G B}
    if {[llength $split] < [llength $groups]} {
        lappend ports S
    }
    foreach portname $names group $groups {
        lappend ports D$portname
        if {$group in $split} {
            lappend ports S$portname
        }
    }
    set seen {}
    foreach port $ports {
        set key [string tolower $port]
        if {[dict exists $seen $key]} {
            fail $command "-names gives the ports [dict get $seen $key] and $port, which netlists read as one"
        }
        dict set seen $key $port
    }
    return $names
}
