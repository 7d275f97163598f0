# Option parsing and argument checks shared by the primitives

namespace eval dum {}

proc dum::fail {command message} {
    return -code error -errorcode [list DUMAL [string trimleft $command :]] "$command: $message"
}

# Parse -key value pairs against a dict of defaults. A default of {} with
# the key in required must be given.
proc dum::options {command arguments defaults required} {
    if {[llength $arguments] % 2 != 0} {
        fail $command "options come in -name value pairs, got \"$arguments\""
    }
    set values $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            set known [lmap option [dict keys $defaults] {string cat - $option}]
            fail $command "unknown option \"$key\", expected one of [join $known {, }]"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {[dict get $values $name] eq ""} {
            fail $command "-$name is required"
        }
    }
    return $values
}

proc dum::checkdevice {command device} {
    variable mosdevices
    if {$device ni $mosdevices} {
        fail $command "unknown device \"$device\", supported: [join $mosdevices {, }]"
    }
}

# Sizes are in um on the 5 nm grid; returns the size in nm
proc dum::checksize {command option value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail $command "-$option must be a positive number of um, got \"$value\""
    }
    set nm [expr {round($value * 1000.0)}]
    if {$nm % 5 != 0 || abs($value * 1000.0 - $nm) > 1e-6} {
        fail $command "-$option $value um is off the 5 nm grid"
    }
    return $nm
}

# The kit's binned models must cover one finger of w by l
proc dum::checkmodel {command device wnm lnm} {
    variable kitbins
    set w [expr {$wnm / 1000.0}]
    set l [expr {$lnm / 1000.0}]
    foreach bin $kitbins($device) {
        lassign $bin lmin lmax wmin wmax
        if {$l >= $lmin - 1e-9 && $l < $lmax - 1e-9 && $w >= $wmin - 1e-9 && $w < $wmax - 1e-9} {
            return
        }
    }
    set lows [lmap bin $kitbins($device) {lindex $bin 0}]
    set highs [lmap bin $kitbins($device) {lindex $bin 1}]
    set wlows [lmap bin $kitbins($device) {lindex $bin 2}]
    set whighs [lmap bin $kitbins($device) {lindex $bin 3}]
    set range [format "l from %g to under %g um and w from %g to under %g um" \
        [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs] \
        [tcl::mathfunc::min {*}$wlows] [tcl::mathfunc::max {*}$whighs]]
    fail $command "the kit has no $device model for w [um $wnm] um, l [um $lnm] um (its models cover $range)"
}

proc dum::checkcount {command option value {minimum 0}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        fail $command "-$option must be an integer of at least $minimum, got \"$value\""
    }
    return [expr {int($value)}]
}

proc dum::checkguard {command kind device} {
    variable guardkinds
    if {$kind ni $guardkinds} {
        fail $command "unknown -guard kind \"$kind\", expected one of [join $guardkinds {, }]"
    }
    if {$kind eq "none"} {
        return
    }
    set wanted [expr {[string match p* $device] ? "nwell" : "pwell"}]
    if {$kind ne $wanted} {
        fail $command "a $device array takes -guard $wanted (or none), not $kind"
    }
}

# A MOS unit the kit has a model for; returns w and l in nm
proc dum::checkunit {command device w l} {
    checkdevice $command $device
    set wnm [checksize $command w $w]
    set lnm [checksize $command l $l]
    checkmodel $command $device $wnm $lnm
    return [list $wnm $lnm]
}

# Options every array shares; returns the dummy count
proc dum::checkarray {command device dummies guard force} {
    set dummies [checkcount $command dummies $dummies 0]
    checkguard $command $guard $device
    if {$force ni {0 1}} {
        fail $command "-force must be 0 or 1, got \"$force\""
    }
    return $dummies
}

proc dum::checkname {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $command "cell name \"$name\" must be a letter followed by letters, digits or underscores"
    }
}

# um value as it appears in names and netlists (5 -> 5, 0.42 -> 0.42)
proc dum::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Groups of a pattern in alphabetical order, each with its ratio entry
proc dum::groupratios {command pattern ratio} {
    set letters [lsort -unique [split $pattern ""]]
    if {[llength $ratio] != [llength $letters]} {
        fail $command "-ratio has [llength $ratio] entries but the pattern has [llength $letters] groups ([join $letters {, }])"
    }
    set result {}
    foreach letter $letters units $ratio {
        if {![string is integer -strict $units] || $units < 1} {
            fail $command "-ratio entries must be positive integers, got \"$units\" for group $letter"
        }
        dict set result $letter [expr {int($units)}]
    }
    return $result
}

# Refuse a row set whose group centroids do not coincide. Rows is a list of
# lists of group letters, positions are slot indices, and a dummy inside a
# row takes its slot but enters no sum.
proc dum::checkcentroids {command rows} {
    set sums {}
    set row 0
    foreach slots $rows {
        set column 0
        foreach group $slots {
            if {$group eq "dummy"} {
                incr column
                continue
            }
            dict update sums $group entry {
                lassign [expr {[info exists entry] ? $entry : {0 0 0}}] count sumx sumy
                set entry [list [incr count] [incr sumx $column] [incr sumy $row]]
            }
            incr column
        }
        incr row
    }
    set first [lindex [dict keys $sums] 0]
    lassign [dict get $sums $first] count0 sumx0 sumy0
    foreach group [dict keys $sums] {
        lassign [dict get $sums $group] count sumx sumy
        if {$sumx * $count0 != $sumx0 * $count || $sumy * $count0 != $sumy0 * $count} {
            fail $command [format "group %s has its centroid at column %g, row %g but group %s has it at column %g, row %g (use -force 1 to build it anyway)" \
                $group [expr {double($sumx) / $count}] [expr {double($sumy) / $count}] \
                $first [expr {double($sumx0) / $count0}] [expr {double($sumy0) / $count0}]]
        }
    }
    return $sums
}
