# Rows, measurement points, run outputs and the verdict of make classic

source [file join [file dirname [file normalize [info script]]] toml.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches classic.tcl]

# The rows as dicts (name, bench, figure, min and max where given, at, corners) from the
# configuration CONFIG and the limits file it includes. Each name must be in exactly one.
proc classic::rows {root config names} {
    set configuration [toml::readfile [file join $root $config]]
    if {![dict exists $configuration include]} {
        error "$config: no include line naming its limits file"
    }
    set limitsfile [dict get $configuration include]
    set limits [toml::readfile [file join $root $limitsfile]]

    set rows {}
    foreach name $names {
        set found {}
        foreach {file document} [list $limitsfile $limits $config $configuration] {
            foreach spec [expr {[dict exists $document spec] ? [dict get $document spec] : {}}] {
                if {[dict exists $spec name] && [dict get $spec name] eq $name} {
                    lappend found $file $spec
                }
            }
        }
        if {[llength $found] == 0} {
            error "no row $name in $config or $limitsfile"
        }
        if {[llength $found] > 2} {
            error "the row $name stands more than once in $config and $limitsfile"
        }
        lassign $found file spec
        if {![dict exists $spec figure] || ![regexp {^(op|tc|line)\.(\w+)$} [dict get $spec figure] -> bench figure]} {
            error "$file: the row $name is not on a figure of op, tc or line"
        }
        if {[dict exists $spec statistic] || [dict exists $spec samples]} {
            error "$file: the row $name is a statistic, which the classic run does not measure"
        }
        set row [dict create name $name file $file bench $bench figure $figure \
            at [expr {[dict exists $spec at] ? [dict get $spec at] : {}}] \
            corners [expr {[dict exists $spec corners] ? [dict get $spec corners] : {}}]]
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "$file: the row $name has no limit"
        }
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                set limit [dict get $spec $bound]
                if {![string is double -strict $limit]} {
                    error "$file: the row $name has $bound \"$limit\", which is no number"
                }
                dict set row $bound $limit
            }
        }
        lappend rows $row
    }
    return [list $rows [classic::corners $limitsfile $limits]]
}

# The corners of the limits file: name -> dict of vdd and temp
proc classic::corners {file limits} {
    set corners {}
    foreach corner [expr {[dict exists $limits corner] ? [dict get $limits corner] : {}}] {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "$file: a corner has no $key"
            }
        }
        dict set corners [dict get $corner name] [dict create vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    if {![llength $corners]} {
        error "$file: no corner"
    }
    return $corners
}

# Every point that the rows ask of SECTION, whose supply and temperature, where a row
# names none, are those of CORNER. Returns the points and, for each row, its points.
proc classic::points {rows corners section corner} {
    if {![dict exists $corners $corner]} {
        error "the section $section takes the corner $corner, which the limits file does not have"
    }
    set defaults [dict get $corners $corner]
    set points {}
    set byrow {}
    foreach row $rows {
        set name [dict get $row name]
        set bench [dict get $row bench]
        if {[llength [dict get $row corners]] && $section ni [dict get $row corners]} {
            continue
        }
        set at [dict get $row at]
        dict for {key value} $at {
            if {$key ni {code temp vdd vlo vhi}} {
                error "the row $name sets $key, which the classic run does not"
            }
            foreach item $value {
                if {![string is double -strict $item]} {
                    error "the row $name sets $key to \"$value\", which is no number"
                }
            }
        }
        if {![dict exists $at code]} {
            error "the row $name names no trim code"
        }
        switch -- $bench {
            op {set needs {code temp vdd}}
            tc {set needs {code vdd}}
            line {set needs {code temp vlo vhi}}
        }
        if {$bench eq "tc" && [dict exists $at temp]} {
            error "the row $name sets temp, which the tc bench sweeps"
        }

        # every combination of the listed values
        set combinations [list {}]
        foreach key $needs {
            if {[dict exists $at $key]} {
                set values [dict get $at $key]
            } elseif {$key in {temp vdd}} {
                set values [list [dict get $defaults $key]]
            } else {
                error "the row $name names no $key for the $bench bench"
            }
            set combinations [concat {*}[lmap combination $combinations {
                lmap value $values {dict merge $combination [dict create $key $value]}
            }]]
        }
        foreach combination $combinations {
            set point [dict merge [dict create bench $bench] $combination]
            set where [classic::where $point]
            if {![dict exists $points $where]} {
                dict set points $where $point
            }
            dict lappend byrow $name $where
        }
    }
    return [list [dict values $points] $byrow]
}

# The figures of one run's output, as where -> name -> value. Any ngspice error, a line
# it cannot read inside a point, a figure that is no number, a point that is missing or
# repeated, or a run that did not reach its end is an error.
proc classic::figures {output points} {
    set known {
        {^Note: } {^Warning: } {^Doing analysis at TEMP} {^No\. of Data Rows} {^ ?Reference value}
        {^Using .+ as Direct Linear Solver$} {^option SCALE} {^Circuit: }
    }
    set figures {}
    set current {}
    set ended 0
    set number 0
    foreach line [split $output \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp -nocase {^error\y|\yaborted\y|timestep too small|singular matrix} $trimmed]} {
            error "line $number: ngspice says \"$trimmed\""
        }
        if {[regexp {^classic: point (.+)$} $trimmed -> where]} {
            if {$current ne ""} {
                error "line $number: the point $current has no end"
            }
            if {[dict exists $figures $where]} {
                error "line $number: the point $where comes twice"
            }
            if {![dict exists $points $where]} {
                error "line $number: the point $where is not one of this section's"
            }
            set current $where
            dict set figures $where {}
            continue
        }
        if {$trimmed eq "classic: done"} {
            if {$current eq ""} {
                error "line $number: an end with no point"
            }
            set current {}
            continue
        }
        if {$trimmed eq "classic: end of run"} {
            if {$current ne ""} {
                error "line $number: the run ends inside the point $current"
            }
            set ended 1
            continue
        }
        if {$current eq ""} {
            continue
        }

        if {[regexp {^([A-Za-z_]\w*)\s*=(.*)$} $trimmed -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
                error "line $number: $name in the point $current is not a number: \"$value\""
            }
            if {[dict exists $figures $current $name] && [dict get $figures $current $name] != $value} {
                error "line $number: $name in the point $current is printed twice with different values"
            }
            dict set figures $current $name $value
            continue
        }
        if {[regexp {^Doing analysis at TEMP = ([-+0-9.eE]+)} $trimmed -> temp]} {
            set point [dict get $points $current]
            if {[dict get $point bench] ne "tc" && [dict exists $point temp] && abs($temp - [dict get $point temp]) > 1e-9} {
                error "line $number: the point $current ran at $temp C"
            }
        }
        if {$trimmed eq "" || [llength [lmap pattern $known {expr {[regexp $pattern $trimmed] ? 1 : [continue]}}]]} {
            continue
        }
        error "line $number: cannot read \"$trimmed\" in the point $current"
    }
    if {$current ne ""} {
        error "the output ends inside the point $current"
    }
    if {!$ended} {
        error "the run did not reach its end"
    }
    dict for {where point} $points {
        if {![dict exists $figures $where]} {
            error "the point $where is missing"
        }
    }
    return $figures
}

# A fresh run folder holding DECK, with ngspice set up as the kit's spinit sets it
# and as the sign-off runs its decks
proc classic::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# The figures of the run output in PATH for the points of one section
proc classic::readrun {path points} {
    if {![file readable $path]} {
        error "no output $path"
    }
    set channel [open $path]
    set output [read $channel]
    close $channel
    set bywhere {}
    foreach point $points {
        dict set bywhere [classic::where $point] $point
    }
    if {[catch {classic::figures $output $bywhere} message]} {
        error "$path: $message"
    }
    return $message
}

# One line a row and point of one section: section, row, where, value, limit, margin, status.
# The margin is the distance to the nearer limit, negative past it.
proc classic::judge {rows section byrow figures} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $byrow $name]} {
            continue
        }
        foreach where [dict get $byrow $name] {
            set figure [dict get $row figure]
            if {![dict exists $figures $where $figure]} {
                error "$section: the point $where printed no $figure"
            }
            set value [dict get $figures $where $figure]
            set margins {}
            set limits {}
            if {[dict exists $row min]} {
                lappend margins [expr {$value - [dict get $row min]}]
                lappend limits ">= [dict get $row min]"
            }
            if {[dict exists $row max]} {
                lappend margins [expr {[dict get $row max] - $value}]
                lappend limits "<= [dict get $row max]"
            }
            set margin [tcl::mathfunc::min {*}$margins]
            lappend lines [list $section $name $where $value [join $limits { and }] $margin \
                [expr {$margin >= 0 ? "met" : "MISSED"}]]
        }
    }
    return $lines
}

# The line of least margin of each row, in the order of ROWS
proc classic::worst {rows lines} {
    set worst {}
    foreach row $rows {
        set name [dict get $row name]
        set least {}
        foreach line $lines {
            if {[lindex $line 1] eq $name && ($least eq "" || [lindex $line 5] < [lindex $least 5])} {
                set least $line
            }
        }
        if {$least ne ""} {
            lappend worst $least
        }
    }
    return $worst
}

proc classic::table {lines} {
    set text {}
    foreach line $lines {
        lassign $line section name where value limits margin status
        append text [format "%-4s %-16s %-40s %12s  %-22s %12s  %s\n" \
            $section $name $where $value $limits [format %.6g $margin] $status]
    }
    return $text
}
