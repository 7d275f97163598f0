#!/usr/bin/env tclsh
# Sizes one MOS device from its drain current, inversion coefficient and length

# The equations are those of "A Design Methodology Using the Inversion
# Coefficient for Low-Voltage Low-Power CMOS Voltage References", Section 2,
# Tables I and III. I0 and n come from the kit table written by extract.tcl.

namespace eval icsize {
    variable home [file dirname [file normalize [info script]]]
    variable optionnames {-dev -id -ic -l -i0 -n -temp -wunit -table}
    variable usage "usage: icsize.tcl -dev DEV -id CURRENT -ic IC -l L ?-i0 CURRENT? ?-n N? ?-temp C? ?-wunit W? ?-table FILE?"
    variable powers {f -15 p -12 n -9 u -6 m -3 k 3 meg 6}
    variable boltzmann 8.617333262e-5
    variable table {}
    variable line 0
}

proc icsize::fail {message} {
    return -code error -errorcode ICSIZE $message
}

# Numbers

# kind is current (amperes), length (um when bare, metres with a suffix) or
# bare (no suffix allowed). The value is built as one decimal string so that
# 3u and 3 give exactly the same length.
proc icsize::number {text kind what} {
    variable powers
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?([a-zA-Z]*)$} $text -> base exponent suffix]} {
        fail "$what \"$text\" is not a number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set exponent [scan $exponent %d]
    set suffix [string tolower $suffix]
    if {$suffix ne ""} {
        if {![dict exists $powers $suffix]} {
            if {$kind eq "bare"} {
                fail "$what \"$text\" is not a number"
            }
            fail "$what \"$text\" has an unknown suffix \"$suffix\""
        }
        if {$kind eq "bare"} {
            fail "$what takes a bare number, not \"$text\""
        }
        incr exponent [dict get $powers $suffix]
        if {$kind eq "length"} {
            incr exponent 6
        }
    }
    set value [expr {double("${base}e$exponent")}]
    if {abs($value) == Inf} {
        fail "$what \"$text\" is out of range"
    }
    return $value
}

proc icsize::same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Four significant digits, trailing zeros dropped
proc icsize::sig {value} {
    set value [expr {double([format %.4g $value])}]
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    if {$exponent < -4 || $exponent > 5} {
        return [format %.3e $value]
    }
    set text [format %.*f [expr {max(0, 3 - $exponent)}] $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc icsize::eng {value unit} {
    set value [expr {double([format %.4g $value])}]
    foreach {prefix scale} {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} {
        if {abs($value) >= $scale * (1 - 1e-12)} {
            return "[sig [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[sig [expr {$value / 1e-15}]] f$unit"
}

# Kit table

proc icsize::tablenumber {text what {positive 0}} {
    set value [number $text bare $what]
    if {$positive && $value <= 0} {
        error "$what must be positive, not $text"
    }
    return $value
}

# Options of a table line, each exactly once
proc icsize::tableoptions {command words names} {
    if {[llength $words] % 2} {
        error "$command: options must come in pairs"
    }
    set given {}
    foreach {name value} $words {
        if {$name ni $names} {
            error "$command: unknown option \"$name\""
        }
        if {[dict exists $given $name]} {
            error "$command: option $name given twice"
        }
        dict set given $name $value
    }
    foreach name $names {
        if {![dict exists $given $name]} {
            error "$command: option $name is missing"
        }
    }
    return $given
}

proc icsize::once {key value} {
    variable table
    if {[dict get $table $key] ne ""} {
        error "a second $key line"
    }
    dict set table $key $value
}

proc icsize::table_kit {args} {
    if {[llength $args] != 1} {
        error "kit takes one name"
    }
    once kit [lindex $args 0]
}

proc icsize::table_temp {args} {
    if {[llength $args] != 1} {
        error "temp takes one value"
    }
    once temp [tablenumber [lindex $args 0] temp]
}

proc icsize::table_bias {args} {
    set given [tableoptions bias $args {-vds -wextract -idgds}]
    once bias [dict create \
        vds [tablenumber [dict get $given -vds] -vds] \
        wextract [tablenumber [dict get $given -wextract] -wextract 1] \
        idgds [tablenumber [dict get $given -idgds] -idgds 1]]
}

proc icsize::table_window {args} {
    set given [tableoptions window $args {-low -high}]
    set low [tablenumber [dict get $given -low] -low 1]
    set high [tablenumber [dict get $given -high] -high 1]
    if {$high <= $low} {
        error "window: -high must lie above -low"
    }
    once window [dict create low $low high $high]
}

proc icsize::table_lengths {args} {
    if {[llength $args] != 1 || [llength [lindex $args 0]] == 0} {
        error "lengths takes one list of lengths"
    }
    once lengths [lmap value [lindex $args 0] {tablenumber $value length 1}]
}

proc icsize::table_widths {args} {
    if {[llength $args] != 1 || [llength [lindex $args 0]] == 0} {
        error "widths takes one list of widths"
    }
    once widths [lmap value [lindex $args 0] {tablenumber $value width 1}]
}

proc icsize::table_device {args} {
    variable table
    if {[llength $args] < 1} {
        error "device needs a name"
    }
    set args [lassign $args device]
    if {[dict exists $table devices $device]} {
        error "a second device line for $device"
    }
    set given [tableoptions device $args {-type -wmin}]
    if {[dict get $given -type] ni {n p}} {
        error "device $device: -type must be n or p"
    }
    dict set table devices $device [dict create \
        type [dict get $given -type] \
        wmin [tablenumber [dict get $given -wmin] -wmin 1]]
}

proc icsize::table_row {args} {
    variable table
    variable line
    if {[llength $args] < 2} {
        error "row needs a device and a length"
    }
    set args [lassign $args device length]
    set given [tableoptions row $args {-i0 -n -gdsid -fiterr}]
    dict lappend table rows [dict create device $device line $line kind row \
        l [tablenumber $length length 1] \
        i0 [tablenumber [dict get $given -i0] -i0 1] \
        n [tablenumber [dict get $given -n] -n 1] \
        gdsid [tablenumber [dict get $given -gdsid] -gdsid] \
        fiterr [tablenumber [dict get $given -fiterr] -fiterr]]
}

proc icsize::table_nofit {args} {
    variable table
    variable line
    if {[llength $args] != 3} {
        error "nofit takes a device, a length and a reason"
    }
    lassign $args device length reason
    dict lappend table rows [dict create device $device line $line kind nofit \
        l [tablenumber $length length 1] reason $reason]
}

proc icsize::table_unusable {args} {
    variable table
    variable line
    if {[llength $args] != 5} {
        error "unusable takes a device, a width, a length, a corner and a reason"
    }
    lassign $args device width length corner reason
    dict lappend table unusable [dict create device $device line $line \
        w [tablenumber $width width 1] l [tablenumber $length length 1] \
        corner $corner reason $reason]
}

proc icsize::tabulated {value list} {
    foreach entry $list {
        if {[same $value $entry]} {
            return 1
        }
    }
    return 0
}

# Every line is one of the table commands, evaluated in an interpreter that
# has no other command and no namespace, so a line can neither run code nor
# pass unnoticed.
proc icsize::readtable {path} {
    variable table
    variable line
    if {[catch {open $path} channel]} {
        fail "cannot read the kit table $path"
    }
    set content [read $channel]
    close $channel

    set table [dict create kit {} temp {} bias {} window {} lengths {} widths {} devices {} rows {} unusable {}]
    set reader [interp create -safe]
    interp eval $reader {unset -nocomplain {*}[info globals]}
    set commands [interp eval $reader {info commands}]
    interp eval $reader {namespace delete {*}[namespace children ::]}
    foreach name $commands {
        catch {interp hide $reader $name}
    }
    foreach name {kit temp bias window lengths widths device row nofit unusable} {
        interp alias $reader $name {} icsize::table_$name
    }

    set number 0
    set command ""
    foreach text [split $content \n] {
        incr number
        if {$command eq ""} {
            set trimmed [string trim $text]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set line $number
        }
        append command $text \n
        if {![info complete $command] || [regexp {(?:^|[^\\])(?:\\\\)*\\$} $text]} {
            continue
        }
        if {[catch {interp eval $reader $command} message]} {
            interp delete $reader
            fail "kit table $path, line $line: $message"
        }
        set command ""
    }
    interp delete $reader
    if {$command ne ""} {
        fail "kit table $path, line $line: the command is not complete"
    }

    # whole-table checks
    foreach key {kit temp bias window lengths widths} {
        if {[dict get $table $key] eq ""} {
            fail "kit table $path has no $key line"
        }
    }
    set seen {}
    foreach entry [dict get $table rows] {
        set device [dict get $entry device]
        set where "kit table $path, line [dict get $entry line]"
        set l [dict get $entry l]
        if {![dict exists $table devices $device]} {
            fail "$where: [dict get $entry kind] for $device, which has no device line"
        }
        if {![tabulated $l [dict get $table lengths]]} {
            fail "$where: length [sig $l] is not one of the table's lengths"
        }
        if {[dict exists $seen $device] && [tabulated $l [dict get $seen $device]]} {
            fail "$where: a second entry for $device at L = [sig $l]"
        }
        dict lappend seen $device $l
    }
    foreach entry [dict get $table unusable] {
        set device [dict get $entry device]
        set where "kit table $path, line [dict get $entry line]"
        if {![dict exists $table devices $device]} {
            fail "$where: unusable size of $device, which has no device line"
        }
        set w [dict get $entry w]
        set l [dict get $entry l]
        if {![tabulated $w [dict get $table widths]] || ![tabulated $l [dict get $table lengths]]} {
            fail "$where: [sig $w]/[sig $l] um is not a size of the table"
        }
    }
    return $table
}

# I0, n and gds/ID at a length, from its row or between the two rows around it
proc icsize::lookup {table device length} {
    set entries [lsort -real -index 1 [lmap entry [dict get $table rows] {
        if {[dict get $entry device] ne $device} {
            continue
        }
        list $entry [dict get $entry l]
    }]]
    if {[llength $entries] == 0} {
        fail "the [dict get $table kit] kit table has no rows for $device"
    }
    set first [lindex $entries 0 1]
    set last [lindex $entries end 1]
    set covered "the [dict get $table kit] kit table covers $device from L = [sig $first] to [sig $last] um"
    if {($length < $first && ![same $length $first]) || ($length > $last && ![same $length $last])} {
        fail "L = [sig $length] um is outside the table, $covered"
    }

    foreach pair $entries {
        lassign $pair entry l
        if {[same $length $l]} {
            if {[dict get $entry kind] eq "nofit"} {
                fail "$device has no fit at L = [sig $l] um: [dict get $entry reason]"
            }
            return [dict create i0 [dict get $entry i0] n [dict get $entry n] \
                gdsid [dict get $entry gdsid] fiterr [dict get $entry fiterr] \
                source "row L = [sig $l] um" exact 1]
        }
    }

    foreach lowpair [lrange $entries 0 end-1] highpair [lrange $entries 1 end] {
        lassign $lowpair low lowl
        lassign $highpair high highl
        if {$length < $lowl || $length > $highl} {
            continue
        }
        foreach entry [list $low $high] {
            if {[dict get $entry kind] eq "nofit"} {
                fail "L = [sig $length] um lies next to L = [sig [dict get $entry l]] um, where $device has no fit: [dict get $entry reason]"
            }
        }
        set fraction [expr {($length - $lowl) / ($highl - $lowl)}]
        set result [dict create source "interpolated between L = [sig $lowl] and [sig $highl] um" exact 0]
        foreach key {i0 n gdsid} {
            set a [dict get $low $key]
            set b [dict get $high $key]
            dict set result $key [expr {$a + $fraction * ($b - $a)}]
        }
        dict set result fiterr [expr {max([dict get $low fiterr], [dict get $high fiterr])}]
        return $result
    }
    fail "L = [sig $length] um is outside the table, $covered"
}

# Equations

proc icsize::thermalvoltage {celsius} {
    variable boltzmann
    expr {$boltzmann * ($celsius + 273.15)}
}

proc icsize::width {id ic length i0} {
    expr {($length / $ic) * ($id / $i0)}
}

proc icsize::gmid {ic n ut} {
    expr {1.0 / ($n * $ut * sqrt($ic + 0.5 * sqrt($ic) + 1))}
}

proc icsize::vdsat {ic ut} {
    expr {2 * $ut * sqrt($ic + 0.25) + 3 * $ut}
}

# ln(exp(s) - 1) is taken as s + ln(1 - exp(-s)) for large s and from its
# series for tiny s, where the plain form overflows or loses every digit.
proc icsize::veff {ic n ut} {
    set s [expr {sqrt($ic)}]
    if {$s > 1} {
        set logterm [expr {$s + log(1 - exp(-$s))}]
    } elseif {$s < 1e-5} {
        set logterm [expr {log($s * (1 + $s / 2 + $s * $s / 6))}]
    } else {
        set logterm [expr {log(exp($s) - 1)}]
    }
    expr {2 * $n * $ut * $logterm}
}

# Command line

proc icsize::options {arguments} {
    variable optionnames
    variable usage
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name ni $optionnames} {
            fail "unknown option \"$name\"\n$usage"
        }
        if {[llength $arguments] == 0 || [lindex $arguments 0] in $optionnames} {
            fail "option $name needs a value"
        }
        if {[dict exists $given $name]} {
            fail "option $name is given twice"
        }
        set arguments [lassign $arguments value]
        dict set given $name $value
    }
    foreach name {-dev -id -ic -l} {
        if {![dict exists $given $name]} {
            fail "option $name is missing\n$usage"
        }
    }
    return $given
}

proc icsize::positive {value text what} {
    if {$value <= 0} {
        fail "$what must be positive, not $text"
    }
}

proc icsize::size {arguments} {
    variable home
    set given [options $arguments]

    # inputs
    set device [dict get $given -dev]
    set id [number [dict get $given -id] current -id]
    positive $id [dict get $given -id] -id
    set ic [number [dict get $given -ic] bare -ic]
    positive $ic [dict get $given -ic] -ic
    set length [number [dict get $given -l] length -l]
    positive $length [dict get $given -l] -l
    foreach {name kind} {-i0 current -n bare -temp bare -wunit length} {
        set value($name) ""
        if {[dict exists $given $name]} {
            set value($name) [number [dict get $given $name] $kind $name]
            if {$name ne "-temp"} {
                positive $value($name) [dict get $given $name] $name
            } elseif {$value($name) <= -273.15} {
                fail "-temp must be above -273.15 C, not [dict get $given $name]"
            }
        }
    }

    set path [file join $home kit sky130A.tcl]
    if {[dict exists $given -table]} {
        set path [dict get $given -table]
    }
    set table [readtable $path]
    set kit [dict get $table kit]
    if {![dict exists $table devices $device]} {
        fail "unknown device $device, the $kit kit table holds [join [dict keys [dict get $table devices]] {, }]"
    }
    set fit [lookup $table $device $length]

    # I0 and n, and where each came from
    set i0 [dict get $fit i0]
    set n [dict get $fit n]
    set fromtable "$kit kit table, [dict get $fit source]"
    if {$value(-i0) ne "" && $value(-n) ne ""} {
        set source "both from the command line"
    } elseif {$value(-i0) ne ""} {
        set source "I0 from the command line, n from the $fromtable"
    } elseif {$value(-n) ne ""} {
        set source "n from the command line, I0 from the $fromtable"
    } else {
        set source $fromtable
    }
    if {$value(-i0) ne ""} {
        set i0 $value(-i0)
    }
    if {$value(-n) ne ""} {
        set n $value(-n)
    }
    set tabletemp [dict get $table temp]
    set temp $tabletemp
    if {$value(-temp) ne ""} {
        set temp $value(-temp)
    }
    set ut [thermalvoltage $temp]

    # unit checks
    set wunit $value(-wunit)
    if {$wunit ne ""} {
        if {![dict get $fit exact]} {
            fail "with -wunit, L must be one of the table's lengths, and L = [sig $length] um was not loaded at the corners"
        }
        if {![tabulated $wunit [dict get $table widths]]} {
            fail "unit width [sig $wunit] um is not one of the table's widths ([join [lmap w [dict get $table widths] {sig $w}]] um), so it was not loaded at the corners"
        }
        set stops {}
        foreach entry [dict get $table unusable] {
            if {[dict get $entry device] eq $device && [same [dict get $entry w] $wunit]
                    && [same [dict get $entry l] $length]} {
                lappend stops "at [dict get $entry corner] ([dict get $entry reason])"
            }
        }
        if {[llength $stops] > 0} {
            fail "unit $device W = [sig $wunit] um, L = [sig $length] um is unusable [join $stops {, and }]"
        }
    }

    set w [width $id $ic $length $i0]
    set wmin [dict get $table devices $device wmin]
    if {$w < $wmin && ![same $w $wmin]} {
        fail "W = [sig $w] um is below the minimum width of $device, [sig $wmin] um"
    }

    # report
    set rows {}
    lappend rows [list W [sig $w] um]
    lappend rows [list W*L [sig [expr {$w * $length}]] um2]
    if {$wunit ne ""} {
        set units [expr {max(1, round($w / $wunit))}]
        lappend rows [list units $units -]
        lappend rows [list IC_drawn [sig [expr {$id / ($i0 * $units * $wunit / $length)}]] -]
    }
    lappend rows [list gm/ID [sig [gmid $ic $n $ut]] 1/V]
    lappend rows [list VDSAT [sig [expr {1e3 * [vdsat $ic $ut]}]] mV]
    lappend rows [list VEFF [sig [expr {1e3 * [veff $ic $n $ut]}]] mV]
    set bias [dict get $table bias]
    set remark "kit table at [eng [dict get $bias idgds] A], W = [sig [dict get $bias wextract]] um, |VDS| = [sig [dict get $bias vds]] V"
    if {![dict get $fit exact]} {
        append remark ", interpolated"
    }
    lappend rows [list gds/ID [sig [dict get $fit gdsid]] 1/V $remark]

    set lines {}
    lappend lines "icsize: $device, ID = [eng $id A], IC = [sig $ic], L = [sig $length] um, T = [sig $temp] C"
    lappend lines "I0 = [eng $i0 A], n = [sig $n] ($source)"
    if {$value(-i0) eq "" || $value(-n) eq ""} {
        set window [dict get $table window]
        lappend lines "fit: equation (8) with the table's I0 and n is within [sig [dict get $fit fiterr]] % of the models' gm/ID from [eng [dict get $window low] A] to [eng [dict get $window high] A] a square"
    }
    set utline "UT = [sig [expr {1e3 * $ut}]] mV"
    if {![same $temp $tabletemp]} {
        append utline " (T = [sig $temp] C sets UT only, I0 and n stay at their [sig $tabletemp] C values)"
    }
    lappend lines $utline ""
    lappend lines [format "%-10s%-9s%s" quantity value unit]
    foreach row $rows {
        lassign $row name figure unit remark
        if {$remark eq ""} {
            lappend lines [format "%-10s%-9s%s" $name $figure $unit]
        } else {
            lappend lines [format "%-10s%-9s%-6s%s" $name $figure $unit $remark]
        }
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {icsize::size $argv} result options]} {
        if {[dict get $options -errorcode] eq "ICSIZE"} {
            puts stderr "icsize: $result"
        } else {
            puts stderr "icsize: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    puts $result
    exit 0
}
