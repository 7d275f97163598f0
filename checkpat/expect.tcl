# checkpat: the expectation files

# expectation: a few commands read in a safe interpreter

namespace eval checkpat::expect {
    variable stated {}
}

proc checkpat::expect::group {args} {
    variable stated
    if {[llength $args] != 2} {
        error "group takes a name and a unit count"
    }
    lassign $args name count
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
        error "group \"$name\" is not a name of letters and digits"
    }
    if {![checkpat::isinteger $count 1]} {
        error "group $name has \"$count\" units, not a positive count"
    }
    if {[dict exists $stated groups $name]} {
        error "group $name is stated twice"
    }
    dict set stated groups $name $count
}

# one count, stated once
proc checkpat::expect::count {key usage arguments {floor 0} {rule {}}} {
    variable stated
    if {[llength $arguments] != 1} {
        error "$key takes $usage"
    }
    set count [lindex $arguments 0]
    if {![checkpat::isinteger $count 0]} {
        error "$key \"$count\" is not a count"
    }
    if {$count < $floor} {
        error "$key $count is below $rule"
    }
    if {[dict exists $stated $key]} {
        error "$key is stated twice"
    }
    dict set stated $key $count
}

proc checkpat::expect::dummies {args} {
    count dummies "one count, the dummies at each row end" $args 1 "the house rule of one dummy at each row end"
}

proc checkpat::expect::dummyrows {args} {
    count dummyrows "one count, the dummy rows above and below" $args
}

proc checkpat::expect::wraps {args} {
    variable stated
    if {[llength $args] != 1 || ![checkpat::isname [lindex $args 0]]} {
        error "wraps takes the name of the wrapped cell"
    }
    if {[dict exists $stated wraps]} {
        error "wraps is stated twice"
    }
    dict set stated wraps [lindex $args 0]
}

proc checkpat::expect::ring {args} {
    variable stated
    if {[llength $args] != 2} {
        error "ring takes a kind (nwell or pwell) and a tie net"
    }
    lassign $args kind tie
    if {$kind eq "none"} {
        error "ring none breaks the house rule of a ring around every array"
    }
    if {$kind ni {nwell pwell}} {
        error "ring kind \"$kind\" is not nwell or pwell"
    }
    if {![checkpat::isname $tie]} {
        error "ring tie \"$tie\" is not a net name"
    }
    if {[dict exists $stated ring]} {
        error "ring is stated twice"
    }
    dict set stated ring [list $kind $tie]
}

proc checkpat::readexpect {path} {
    set text [readtext expectation $path]
    set safe [interp create -safe]
    foreach command [$safe eval {info commands}] {
        $safe hide $command
    }
    foreach command {group dummies dummyrows ring wraps} {
        $safe alias $command checkpat::expect::$command
    }
    set expect::stated [dict create groups {}]

    # one command at a time, so that an error can name its line
    set command ""
    set line 1
    set start 1
    try {
        foreach text [split $text \n] {
            append command $text \n
            if {[info complete $command]} {
                if {[catch {$safe eval $command} message]} {
                    fail expectation "$path line $start: $message"
                }
                set command ""
                set start [expr {$line + 1}]
            }
            incr line
        }
        if {[string trim $command] ne ""} {
            fail expectation "$path line $start: the command does not end (an open brace or quote)"
        }
    } finally {
        interp delete $safe
    }
    set stated $expect::stated
    if {[dict exists $stated wraps]} {
        if {[dict size [dict get $stated groups]] > 0 || [dict exists $stated dummies] || [dict exists $stated dummyrows]} {
            fail expectation "$path states a wrapped cell and also groups or dummies, which belong to the wrapped cell's own file"
        }
        if {![dict exists $stated ring]} {
            fail expectation "$path states a wrapped cell but no ring"
        }
    } elseif {[dict size [dict get $stated groups]] == 0} {
        fail expectation "$path states no groups"
    }
    return $stated
}

# A guard cell's record and expectation must name the same wrapped cell and ring
proc checkpat::matchguard {record stated expectfile cell} {
    set wrapped [dict get $record wrapped]
    if {![dict exists $stated wraps]} {
        fail expectation "$expectfile states no wrapped cell, but $cell is a guard cell"
    }
    if {[dict get $stated wraps] ne $wrapped} {
        fail record "the record wraps $wrapped, the expectation says [dict get $stated wraps]"
    }
    lassign [dict get $stated ring] kind tie
    set guard [dict get $record guard]
    if {[dict get $guard kind] ne $kind || [dict get $guard tie] ne $tie} {
        fail record "the record says the ring is [dict get $guard kind] on [dict get $guard tie], the expectation $kind on $tie"
    }
}
