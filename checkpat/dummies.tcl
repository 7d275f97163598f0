# checkpat proof 3b: dummies and dummy rows

# Proof 3b: dummies at every row end, and dummy rows above and below
proc checkpat::provedummies {units ends tie {terminals "gate, diffusions and body"}} {
    set rows [rowsof $units]
    set counts {}
    foreach row [lsort -integer [dict keys $rows]] {
        set groups [lmap instance [dict get $rows $row] {dict get $units $instance group}]
        set left [llength $groups]
        set first [lsearch -not -exact $groups dummy]
        if {$first >= 0} {
            set left $first
        }
        set right [llength $groups]
        set last [lsearch -not -exact [lreverse $groups] dummy]
        if {$last >= 0} {
            set right $last
        }
        foreach count [list $left $right] side {left right} {
            if {$count < $ends} {
                fail dummies "row $row has [counted $count dummy dummies] at its $side end, at least $ends expected"
            }
        }
        lappend counts "row $row $left and $right"
    }
    pass dummies "at least $ends at each row end ([join $counts {, }]), $terminals on $tie"
}

proc checkpat::proverows {units expect} {
    set rows [rowsof $units]
    set order [lsort -integer [dict keys $rows]]
    set active {}
    foreach row $order {
        set groups [lmap instance [dict get $rows $row] {dict get $units $instance group}]
        if {[lsearch -not -exact $groups dummy] >= 0} {
            lappend active $row
        }
    }
    # an expectation can ask for more dummy rows than the house rule, never fewer
    set dummyrows [expr {[llength $active] > 1 ? 1 : 0}]
    if {[dict exists $expect dummyrows]} {
        set dummyrows [expr {max($dummyrows, [dict get $expect dummyrows])}]
    }
    if {$dummyrows == 0} {
        pass rows "[counted [llength $active] row] of units, no dummy rows required"
        return
    }
    set below [lsearch -exact $order [lindex $active 0]]
    set above [expr {[llength $order] - 1 - [lsearch -exact $order [lindex $active end]]}]
    foreach count [list $below $above] side {below above} {
        if {$count < $dummyrows} {
            fail rows "[counted $count {dummy row}] $side the array, at least $dummyrows expected"
        }
    }
    pass rows "[counted [llength $active] row] of units with [counted $below {dummy row}] below and $above above, at least $dummyrows expected"
}

# rows of the record that hold units
proc checkpat::recordrows {record} {
    set rows {}
    foreach slot [dict get $record slots] {
        if {[dict get $slot group] ne "dummy"} {
            dict set rows [dict get $slot row] 1
        }
    }
    return [dict size $rows]
}

# The house rule of a dummy row below and above an array of two or more rows
# of units holds whatever the expectation says
proc checkpat::checkdummyrows {record expect path} {
    set rows [recordrows $record]
    if {[dict exists $expect dummyrows] && [dict get $expect dummyrows] < 1 && $rows > 1} {
        fail expectation "$path asks for [dict get $expect dummyrows] dummy rows, below the house rule of one below and one above an array of $rows rows of units"
    }
}
