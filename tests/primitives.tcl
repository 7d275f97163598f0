# Helpers shared by the suites; freshdir needs the suite's scratch

set count 0

proc freshdir {} {
    global scratch count
    return [file join $scratch run[incr count]]
}

# A refused call must leave its folder empty
proc refusedcall {command args} {
    set dir [freshdir]
    if {![catch {$command {*}$args -outdir $dir} message]} {
        return "built $message"
    }
    if {[file exists $dir] && [llength [glob -nocomplain -directory $dir *]] > 0} {
        return "wrote [glob -directory $dir -tails *] and said: $message"
    }
    return $message
}

proc buildcall {command args} {
    set dir [freshdir]
    set cell [$command {*}$args -outdir $dir]
    return [list $dir $cell]
}

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc record {dir cell} {
    return [json::json2dict [readfile [file join $dir $cell.place.json]]]
}

# ports and a sorted list of "terminals model w l" from a subcircuit
proc devices {path} {
    set ports {}
    set found {}
    foreach line [split [readfile $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt {set ports [lrange $fields 2 end]}
            .ends {}
            x* {
                lassign $fields name drain gate source body model
                set sizes {}
                foreach parameter [lrange $fields 6 end] {
                    lassign [split [string tolower $parameter] =] key value
                    dict set sizes $key [expr {double($value)}]
                }
                lappend found [list $drain $gate $source $body $model \
                    [dict get $sizes w] [dict get $sizes l]]
            }
            default {error "unexpected line in $path: $line"}
        }
    }
    return [list $ports [lsort $found]]
}

# groups of a record's slots, row by row from the bottom
proc slotrows {record} {
    set rows {}
    foreach slot [dict get $record slots] {
        dict lappend rows [dict get $slot row] [dict get $slot group]
    }
    return [lmap row [lsort -integer [dict keys $rows]] {dict get $rows $row}]
}

# A block cell that places a built cell, which keeps Magic from deleting it
proc placedin {parent cell} {
    cellname create $parent
    load $parent -silent
    box values 0 0 0 0
    getcell $cell
}

proc unplace {parent} {
    load $parent -silent
    select top cell
    select area
    delete
    cellname delete $parent -noprompt
}
