# Trim coverage of the tap string: with K fixed units below eight tapped ones, a die whose
# code-4 level is LEVEL mV gives LEVEL (K + 1 + c) / (K + 5) at code c.
# usage: tclsh ref/trim.tcl LEVEL ...   (one line a level: its best code and remaining error)

namespace eval trim {
    variable fixed 28
    variable target 600.0
    variable limit 1.72
}

# the code nearest the target and its distance from it in percent; the lower code on a tie
proc trim::nearest {level} {
    variable fixed
    variable target
    if {![string is double -strict $level] || $level <= 0} {
        error "trim: \"$level\" is not a level in mV"
    }
    set best {}
    for {set code 0} {$code < 8} {incr code} {
        set error [expr {abs(double($level) * ($fixed + 1 + $code) / ($fixed + 5) / $target - 1) * 100}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    return $best
}

# the same, refused when even the nearest code misses the limit
proc trim::check {level} {
    variable limit
    lassign [nearest $level] code error
    if {$error > $limit} {
        error [format "trim: %s mV is out of trim range, code %d leaves %.3f %%" $level $code $error]
    }
    return [list $code $error]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status 0
    foreach level $argv {
        if {[catch {trim::check $level} result]} {
            puts $result
            set status 1
        } else {
            puts [format "%s mV: code %d, %.3f %% from 600 mV" $level {*}$result]
        }
    }
    exit $status
}
