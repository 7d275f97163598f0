# checkpat: the command line and the records of a cell

# arguments

proc checkpat::arguments {words} {
    set usage "checkpat.tcl CELL \[-dir DIR\] \[-expect DIR\]"
    if {[llength $words] == 0} {
        fail usage "no cell given, run as $usage"
    }
    set cell [lindex $words 0]
    if {![isname $cell]} {
        fail usage "\"$cell\" is not a cell name, run as $usage"
    }
    set options [dict create dir build/dumal expect tests/cases/expect]
    set rest [lrange $words 1 end]
    if {[llength $rest] % 2 != 0} {
        fail usage "options come in pairs, got \"$rest\", run as $usage"
    }
    foreach {key value} $rest {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $options $name]} {
            fail usage "unknown option \"$key\", run as $usage"
        }
        dict set options $name $value
    }
    return [dict merge [dict create cell $cell] $options]
}

proc checkpat::readtext {proof path} {
    if {![file isfile $path]} {
        fail $proof "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail $proof "$path is empty"
    }
    return $text
}

# record

proc checkpat::readrecord {path cell} {
    variable devices
    variable resistors
    set text [readtext record $path]
    # json2dict accepts trailing text after the object, so the end is checked apart
    if {[string index [string trim $text] end] ne "\}" || [catch {json::many-json2dict $text} values]} {
        set reason [expr {[info exists values] ? " ($values)" : ""}]
        fail record "$path is not one JSON object$reason"
    }
    set record [lindex $values 0]
    if {[llength $values] != 1 || [catch {dict size $record}]} {
        fail record "$path is not one JSON object"
    }
    if {[dict exists $record primitive] && [dict get $record primitive] eq "guard"} {
        return [readguardrecord $path $cell $record]
    }
    foreach key {cell device w_nm l_nm groups slots guard} {
        if {![dict exists $record $key]} {
            fail record "$path has no \"$key\""
        }
    }
    if {[dict get $record cell] ne $cell} {
        fail record "$path is the record of \"[dict get $record cell]\", not of $cell"
    }
    set device [dict get $record device]
    if {$device ni $devices && $device ni $resistors} {
        fail record "$path names the device \"$device\", checkpat knows [join [concat $devices $resistors] {, }]"
    }
    # resistor groups are names, transistor groups single letters
    set groupname {^[A-Z]$}
    set groupword "a letter"
    if {$device in $resistors} {
        set groupname {^[A-Za-z][A-Za-z0-9]*$}
        set groupword "a name"
    }
    foreach key {w_nm l_nm} {
        if {![isinteger [dict get $record $key] 1]} {
            fail record "$path has $key \"[dict get $record $key]\", not a positive integer"
        }
    }
    if {[catch {dict size [dict get $record groups]}]} {
        fail record "$path has groups \"[dict get $record groups]\", not an object"
    }
    readnames $path $record

    set slots [dict get $record slots]
    if {[llength $slots] == 0} {
        fail record "$path has no slots"
    }
    set seen {}
    set index 0
    foreach slot $slots {
        if {[catch {dict size $slot}]} {
            fail record "$path slot $index is not an object"
        }
        foreach key {row column x_nm y_nm group instance} {
            if {![dict exists $slot $key]} {
                fail record "$path slot $index has no \"$key\""
            }
        }
        foreach key {row column} {
            if {![isinteger [dict get $slot $key] 0]} {
                fail record "$path slot $index has $key \"[dict get $slot $key]\", not a count"
            }
        }
        foreach key {x_nm y_nm} {
            if {![isinteger [dict get $slot $key]]} {
                fail record "$path slot $index has $key \"[dict get $slot $key]\", not an integer"
            }
        }
        set group [dict get $slot group]
        if {$group ne "dummy" && ![regexp $groupname $group]} {
            fail record "$path slot $index has group \"$group\", not $groupword or dummy"
        }
        set instance [dict get $slot instance]
        if {[dict exists $seen $instance]} {
            fail record "$path lists $instance twice"
        }
        set place [list [dict get $slot row] [dict get $slot column]]
        if {[dict exists $seen $place]} {
            fail record "$path has two slots at row [lindex $place 0], column [lindex $place 1]"
        }
        dict set seen $instance 1
        dict set seen $place 1
        incr index
    }

    set guard [dict get $record guard]
    if {[catch {dict get $guard kind} kind] || $kind ni {none nwell pwell}} {
        fail record "$path has a guard without a kind of none, nwell or pwell"
    }
    if {$kind ne "none"} {
        if {![dict exists $guard tie] || ![isname [dict get $guard tie]]} {
            fail record "$path has a $kind guard without a tie net"
        }
        readboxes $path $guard
    }
    return $record
}

# A mirror's port name for each group letter and the letters of the groups
# with a source of their own. A record without them is read with the
# letters as names and one shared source.
proc checkpat::readnames {path record} {
    set groups [lsort [dict keys [dict get $record groups]]]
    if {[dict exists $record names]} {
        set names [dict get $record names]
        if {[catch {lsort [dict keys $names]} letters] || $letters ne $groups} {
            fail record "$path has names \"$names\", not one port name for each of the groups [join $groups {, }]"
        }
        set given {}
        dict for {group name} $names {
            if {![regexp {^[A-Za-z0-9]*$} $name] || ($name eq "" && [llength $groups] > 1)} {
                fail record "$path names group $group \"$name\", not a name of letters and digits"
            }
            if {[dict exists $given $name]} {
                fail record "$path gives the name \"$name\" to both group [dict get $given $name] and group $group"
            }
            dict set given $name $group
        }
    }
    if {[dict exists $record sources]} {
        set sources [dict get $record sources]
        if {[catch {llength $sources}]} {
            fail record "$path has sources \"$sources\", not a list of group letters"
        }
        set seen {}
        foreach group $sources {
            if {$group ni $groups} {
                fail record "$path has sources \"$sources\", and \"$group\" is none of its groups [join $groups {, }]"
            }
            if {[dict exists $seen $group]} {
                fail record "$path lists group $group twice in its sources"
            }
            if {[dict exists $record names] && [dict get $record names $group] eq ""} {
                fail record "$path gives group $group a source of its own but an empty name, so its source would be S"
            }
            dict set seen $group 1
        }
    }
}

# a ring's outer and inner boxes, four integers each
proc checkpat::readboxes {path guard} {
    foreach key {outer_nm inner_nm} {
        if {![dict exists $guard $key] || [llength [dict get $guard $key]] != 4} {
            fail record "$path has a guard without its $key box"
        }
        foreach value [dict get $guard $key] {
            if {![isinteger $value]} {
                fail record "$path has a guard $key of \"[dict get $guard $key]\", not four integers"
            }
        }
    }
}

# A guard cell's record names the cell it wraps and its ring
proc checkpat::readguardrecord {path cell record} {
    foreach key {cell wrapped ports guard} {
        if {![dict exists $record $key]} {
            fail record "$path has no \"$key\""
        }
    }
    if {[dict get $record cell] ne $cell} {
        fail record "$path is the record of \"[dict get $record cell]\", not of $cell"
    }
    if {![isname [dict get $record wrapped]]} {
        fail record "$path wraps \"[dict get $record wrapped]\", not a cell name"
    }
    set guard [dict get $record guard]
    if {[catch {dict get $guard kind} kind] || $kind ni {nwell pwell}} {
        fail record "$path has a guard without a kind of nwell or pwell"
    }
    if {![dict exists $guard tie] || ![isname [dict get $guard tie]]} {
        fail record "$path has a $kind guard without a tie net"
    }
    readboxes $path $guard
    return $record
}
