#!/usr/bin/env tclsh
# Writes the sky130A kit table for icsize from ngspice sweeps of the kit's own models.
#
# How the table's figures are defined, per device flavour and length, at tt and 27 C:
#   The device is W = 10 um wide, its source and body sit on the rail, |VDS| = 0.9 V,
#   and |VGS| is swept from 0 to 1.8 V in 2 mV steps.  gm/ID is d(ln ID)/d|VGS| by
#   central differences.
#   I0 and n are the least-squares fit of gm/ID = 1 / (n UT sqrt(IC + 0.5 sqrt(IC) + 1))
#        with IC = ID / (I0 W/L), in ln(gm/ID), over every sweep point whose ID / (W/L)
#        lies between 1 nA and 10 uA, the current densities our blocks use.  The fit's
#        worst gm/ID error over that window is kept with the row.
#   We fit a window rather than take n from the weak-inversion peak and I0 from the
#   IC = 1 point, because pfet_01v8 has a shoulder: gm/ID peaks at 28.8 /V near
#   37 pA (W/L = 10/3), then sits at 17.4 /V from 50 to 200 nA, so the peak and the
#   IC = 1 point give an I0 of 4.6 nA that mis-sizes every pMOS we draw.
#   gds/ID is (ID(0.95 V) - ID(0.85 V)) / (0.1 V ID(0.9 V)) with |VGS| set for 150 nA,
#        because the output conductance of these models does not fall with length.
# Every unit size of the table (each width of `widths` at each length) is then loaded at
# tt, ss and ff in an operating point.  A size that any corner's models refuse with their
# Pclm check is written as unusable with the simulator's own message, and icsize refuses
# it.  Any other failure of a run stops the extraction, which then names each failed run
# folder, writes no table and exits 1.
#
#   tclsh sizing/extract.tcl ?-dev DEVICE -out FILE? ?-work DIR? ?-jobs N?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here icsize.tcl]

set kitname sky130A
set temp 27
set vds 0.9
set wextract 10
set idgds 150e-9
set lengths {0.5 1 2 3 4 6 8 10 15 20}
set widths {0.42 0.55 1 2 3 5 7 10}
set corners {tt ss ff}
set devices {
    nfet_01v8     {n 0.42}
    nfet_01v8_lvt {n 0.42}
    pfet_01v8     {p 0.42}
    pfet_01v8_lvt {p 0.42}
}
set rail 1.8
set vstep 0.002
set window(low) 1e-9
set window(high) 10e-6

# The one refusal of the models that marks a unit unusable.  ngspice prints it from the
# BSIM4 parameter check of a few narrow or long units at ss and ff, and exits 1.
set refusal {^Fatal: Pclm = \S+ is not positive\.$}

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

# Sweep data as written by wrdata: a header line, the sweep's own scale, then the vectors
proc readsweep {path columns} {
    if {[catch {open $path} channel]} {
        error "no sweep data in $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no sweep"
    }
    set data {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: cannot read the line \"$line\""
        }
        # a plain decimal only, because string is double also takes nan and inf
        foreach field $fields {
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $field]} {
                error "$path: cannot read the line \"$line\""
            }
        }
        lappend data $fields
    }
    return $data
}

# Residual of equation (8) against the sweep for one I0, and the best n for that I0,
# which has a closed form because ln n only shifts ln(gm/ID)
proc residual {i0 densities slopes ut} {
    set shifts {}
    foreach density $densities slope $slopes {
        lappend shifts [expr {log([icsize::gmid [expr {$density / $i0}] 1.0 $ut]) - log($slope)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
    set sum 0.0
    foreach shift $shifts {
        set sum [expr {$sum + ($shift - $mean) ** 2}]
    }
    return [list $sum [expr {exp($mean)}]]
}

# I0, n and the worst gm/ID error in per cent from one transfer sweep, given as lists
# of |VGS| and |ID| for a device W/L um
proc fitrow {vgs ids w l ut} {
    set count [llength $vgs]
    if {$count != [llength $ids] || $count < 5} {
        error "the sweep has too few points"
    }
    foreach current $ids {
        if {$current <= 0} {
            error "the sweep holds a current that is not positive"
        }
    }
    set aspect [expr {double($w) / $l}]

    # gm/ID by central differences, kept inside the window
    set densities {}
    set slopes {}
    set top 0.0
    for {set i 1} {$i < $count - 1} {incr i} {
        set step [expr {[lindex $vgs [expr {$i + 1}]] - [lindex $vgs [expr {$i - 1}]]}]
        if {$step <= 0} {
            error "the sweep is not ascending in VGS"
        }
        set density [expr {[lindex $ids $i] / $aspect}]
        set top [expr {max($top, $density)}]
        if {$density < $::window(low) || $density > $::window(high)} {
            continue
        }
        set slope [expr {(log([lindex $ids [expr {$i + 1}]]) - log([lindex $ids [expr {$i - 1}]])) / $step}]
        if {$slope <= 0} {
            error "gm/ID is not positive inside the fitting window"
        }
        lappend densities $density
        lappend slopes $slope
    }
    if {$top < $::window(high)} {
        error "the sweep stops below [format %.3g $::window(high)] A a square, the top of the fitting window"
    }
    if {[llength $densities] < 20} {
        error "fewer than 20 points of the sweep fall inside the fitting window"
    }

    # coarse grid over log10 I0, then a finer one around the best point
    set best {}
    foreach {low high step} {-10.0 -4.0 0.01 0 0 0.0001} {
        if {$best ne ""} {
            set low [expr {[lindex $best 0] - 0.01}]
            set high [expr {[lindex $best 0] + 0.01}]
        }
        set best {}
        for {set k 0} {$low + $k * $step <= $high + 1e-9} {incr k} {
            set exponent [expr {$low + $k * $step}]
            lassign [residual [expr {10.0 ** $exponent}] $densities $slopes $ut] sum scale
            if {$best eq "" || $sum < [lindex $best 1]} {
                set best [list $exponent $sum $scale]
            }
        }
        if {$step == 0.01 && ([lindex $best 0] <= -10.0 + 1e-9 || [lindex $best 0] >= -4.0 - 1e-9)} {
            error "the best I0 lies at the edge of the search, 0.1 nA to 100 uA"
        }
    }
    lassign $best exponent sum scale
    set i0 [expr {10.0 ** $exponent}]
    set n $scale

    # worst error of the fitted curve against the sweep
    set worst 0.0
    foreach density $densities slope $slopes {
        set error [expr {abs([icsize::gmid [expr {$density / $i0}] $n $ut] / $slope - 1.0) * 100.0}]
        set worst [expr {max($worst, $error)}]
    }
    return [list $i0 $n $worst]
}

# |VGS| at which the sweep reaches a current, interpolated in ln ID
proc vgsfor {vgs ids current} {
    for {set i 1} {$i < [llength $ids]} {incr i} {
        set low [lindex $ids [expr {$i - 1}]]
        set high [lindex $ids $i]
        if {$low < $current && $high >= $current} {
            set fraction [expr {(log($current) - log($low)) / (log($high) - log($low))}]
            set start [lindex $vgs [expr {$i - 1}]]
            return [expr {$start + $fraction * ([lindex $vgs $i] - $start)}]
        }
    }
    error "the sweep never reaches [format %.3g $current] A"
}

# gds/ID of each device of an output sweep at three drain voltages, as read by readsweep
proc gdsratios {data count} {
    if {[llength $data] != 3} {
        error "the output sweep holds [llength $data] drain voltages, not three"
    }
    set step [expr {[lindex $data 2 1] - [lindex $data 0 1]}]
    if {$step <= 0} {
        error "the output sweep is not ascending in VDS"
    }
    set ratios {}
    for {set column 2} {$column < $count + 2} {incr column} {
        lassign [lmap point $data {lindex $point $column}] low middle high
        if {min($low, $middle, $high) <= 0} {
            error "the output sweep holds a current that is not positive"
        }
        set ratio [expr {($high - $low) / ($step * $middle)}]
        if {$ratio <= 0} {
            error "gds/ID of device [expr {$column - 1}] is not positive"
        }
        lappend ratios $ratio
    }
    return $ratios
}

proc modelname {device} {
    return sky130_fd_pr__$device
}

# Tight tolerances, because at the default reltol one point of a sweep of ten devices
# can settle 0.1 % off and puts a false peak into gm/ID.
set options "reltol=1e-6 abstol=1e-15"

proc libline {corner} {
    set library [file join $::env(PDK_ROOT) $::kitname libs.tech combined sky130.lib.spice]
    return ".lib $library $corner"
}

# Rails of one device type: source and body, and the drain at |VDS|
proc terminals {type} {
    if {$type eq "n"} {
        return [list 0 $::vds]
    }
    return [list $::rail [expr {$::rail - $::vds}]]
}

# Transfer sweep of one device at a list of lengths
proc sweepdeck {device type lengths datafile} {
    lassign [terminals $type] source drain
    set deck [list "* icsize transfer sweep of $device" [libline tt] ".option temp=$::temp tnom=$::temp $::options"]
    lappend deck "vs s 0 $source" "vd d 0 $drain" "vg g 0 $source"
    set vectors {}
    set index 0
    foreach length $lengths {
        incr index
        lappend deck "vm$index d d$index 0"
        lappend deck "xm$index d$index g s s [modelname $device] w=$::wextract l=$length"
        lappend vectors "abs(i(vm$index))"
    }
    if {$type eq "n"} {
        set sweep "dc vg 0 $::rail $::vstep"
        set scale "v(g)"
    } else {
        set sweep "dc vg $::rail 0 -$::vstep"
        set scale "$::rail-v(g)"
    }
    lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" $sweep
    lappend deck "let vgs = $scale"
    set names {}
    set index 0
    foreach vector $vectors {
        incr index
        lappend deck "let id$index = $vector"
        lappend names id$index
    }
    lappend deck "wrdata $datafile vgs $names" "echo dumal-done" ".endc" ".end"
    return [join $deck \n]\n
}

# Output sweep around |VDS| with each length's gate set for idgds
proc gdsdeck {device type lengths gates datafile} {
    lassign [terminals $type] source drain
    set deck [list "* icsize output conductance of $device" [libline tt] ".option temp=$::temp tnom=$::temp $::options"]
    lappend deck "vs s 0 $source" "vd d 0 $drain"
    set names {}
    set index 0
    foreach length $lengths gate $gates {
        incr index
        if {$type eq "n"} {
            set level $gate
        } else {
            set level [expr {$::rail - $gate}]
        }
        lappend deck "vg$index g$index 0 $level"
        lappend deck "vm$index d d$index 0"
        lappend deck "xm$index d$index g$index s s [modelname $device] w=$::wextract l=$length"
        lappend names id$index
    }
    set low [expr {$::vds - 0.05}]
    set high [expr {$::vds + 0.05}]
    if {$type eq "n"} {
        set sweep "dc vd $low $high 0.05"
        set scale "v(d)"
    } else {
        set sweep "dc vd [expr {$::rail - $low}] [expr {$::rail - $high}] -0.05"
        set scale "$::rail-v(d)"
    }
    lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" $sweep
    lappend deck "let vds = $scale"
    set index 0
    foreach name $names {
        incr index
        lappend deck "let $name = abs(i(vm$index))"
    }
    lappend deck "wrdata $datafile vds $names" "echo dumal-done" ".endc" ".end"
    return [join $deck \n]\n
}

# Operating point of a set of unit sizes {w l}, each diode-connected at |VDS|
proc loaddeck {device type corner sizes} {
    lassign [terminals $type] source drain
    set deck [list "* icsize load of $device units at $corner" [libline $corner] ".option temp=$::temp tnom=$::temp $::options"]
    lappend deck "vs s 0 $source" "vd d 0 $drain"
    set index 0
    foreach size $sizes {
        incr index
        lassign $size width length
        lappend deck "xm$index d d s s [modelname $device] w=$width l=$length"
    }
    lappend deck ".control" "set num_threads=1" "op" "let total = abs(i(vd))" {echo "dumal-done $&total"} ".endc" ".end"
    return [join $deck \n]\n
}

# How a run ended, from the error code of closing its pipe ({} after a clean exit) and
# its output: {done {}}, {refused LINE} when the first error line is the refusal, or
# {failed REASON}
proc runoutcome {errorcode output} {
    set first ""
    foreach line [split $output \n] {
        if {[regexp {^\s*(Fatal|Error|.*could not find a valid modelname)} $line]} {
            set first [string trim $line]
            break
        }
    }
    set ended ""
    switch -- [lindex $errorcode 0] {
        "" {}
        CHILDSTATUS {
            set ended "ngspice exited with status [lindex $errorcode 2]"
        }
        CHILDKILLED {
            return [list failed "ngspice was killed by [lindex $errorcode 2]"]
        }
        default {
            return [list failed "ngspice ended abnormally ($errorcode)"]
        }
    }
    if {[regexp $::refusal $first]} {
        return [list refused $first]
    }
    if {$first ne ""} {
        return [list failed $first]
    }
    if {$ended ne ""} {
        return [list failed $ended]
    }
    if {![regexp -line {^dumal-done} $output]} {
        return [list failed "the run ended before its analysis finished"]
    }
    return {done {}}
}

# Job queue: each ngspice run in its own folder, at most -jobs at a time
set queue {}
set finished 0
set running 0
set serial 0
set failures {}
set dropped 0

proc failed {folder reason} {
    lappend ::failures [list $folder $reason]
}

proc submit {name deck callback} {
    global queue
    lappend queue [list $name $deck $callback]
    startjobs
}

# Nothing new starts after the first failure.  Otherwise a simulator that fails every run
# would split each load run down to its 80 single units at every corner.
proc startjobs {} {
    global queue running jobs work serial failures dropped
    while {$running < $jobs && [llength $queue] > 0 && [llength $failures] == 0} {
        set queue [lassign $queue job]
        lassign $job name deck callback
        incr serial
        set folder [file join $work [format %03d_%s $serial $name]]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel $deck
        close $channel
        set here [pwd]
        cd $folder
        set status [catch {open [list | ngspice -b deck.sp 2>@1] r} pipe]
        cd $here
        if {$status} {
            failed $folder "ngspice could not be started: $pipe"
            continue
        }
        set log [open [file join $folder run.out] w]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list jobread $pipe $log $folder $callback]
        incr running
    }
    if {[llength $failures] > 0} {
        incr dropped [llength $queue]
        set queue {}
    }
    if {$running == 0 && [llength $queue] == 0} {
        set ::finished 1
    }
}

proc jobread {pipe log folder callback} {
    set text [read $pipe]
    puts -nonewline $log $text
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set errorcode {}
    if {[catch {close $pipe} message options]} {
        set errorcode [dict get $options -errorcode]
    }
    close $log
    incr ::running -1
    set channel [open [file join $folder run.out]]
    set output [read $channel]
    close $channel
    if {[catch {{*}$callback $folder {*}[runoutcome $errorcode $output]} message]} {
        failed $folder $message
    }
    startjobs
}

# Results, each from the data file that its deck writes into its own run folder
proc sweepdone {device type lengths folder state reason} {
    if {$state ne "done"} {
        failed $folder $reason
        return
    }
    set data [readsweep [file join $folder data.txt] [expr {[llength $lengths] + 2}]]
    set vgs [lmap point $data {lindex $point 1}]
    set ut [icsize::thermalvoltage $::temp]
    set gates {}
    set column 1
    foreach length $lengths {
        incr column
        set ids [lmap point $data {lindex $point $column}]
        if {[catch {fitrow $vgs $ids $::wextract $length $ut} fit]} {
            failed $folder "no fit for $device at L = $length um: $fit"
            continue
        }
        if {[catch {vgsfor $vgs $ids $::idgds} gate]} {
            failed $folder "no fit for $device at L = $length um: $gate"
            continue
        }
        set ::fit($device,$length) $fit
        lappend gates $gate
    }
    if {[llength $gates] == [llength $lengths]} {
        submit gds_$device [gdsdeck $device $type $lengths $gates data.txt] [list gdsdone $device $lengths]
    }
}

proc gdsdone {device lengths folder state reason} {
    if {$state ne "done"} {
        failed $folder $reason
        return
    }
    set data [readsweep [file join $folder data.txt] [expr {[llength $lengths] + 2}]]
    foreach length $lengths ratio [gdsratios $data [llength $lengths]] {
        set ::gdsid($device,$length) $ratio
    }
}

# A failed run of several units is split in halves whatever its message, and only the
# message of a lone unit decides between a refused unit and a failed extraction.
proc loaddone {device type corner sizes folder state reason} {
    if {$state eq "done"} {
        return
    }
    if {[llength $sizes] > 1} {
        set half [expr {[llength $sizes] / 2}]
        foreach part [list [lrange $sizes 0 [expr {$half - 1}]] [lrange $sizes $half end]] {
            submit load_${device}_$corner [loaddeck $device $type $corner $part] [list loaddone $device $type $corner $part]
        }
        return
    }
    if {$state eq "refused"} {
        set ::unusable($device,[join [lindex $sizes 0] ,],$corner) $reason
        return
    }
    failed $folder $reason
}

proc report {out} {
    global failures dropped
    puts stderr "extract: [llength $failures] of the runs failed, so $out was not written"
    foreach failure $failures {
        lassign $failure folder reason
        if {$folder eq ""} {
            puts stderr "extract: $reason"
        } else {
            puts stderr "extract: $folder: $reason"
        }
    }
    if {$dropped > 0} {
        puts stderr "extract: $dropped queued runs were not started after the first failure"
    }
    exit 1
}

# The procedures above are also sourced by the tests, which never run what follows
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # command line
    set chosen {}
    set out [file join $here kit $kitname.tcl]
    set work [file join $root build sizing extract]
    set jobs 2
    set outgiven 0
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -dev {
                if {[lsearch -exact [dict keys $devices] $value] < 0} {
                    fail "unknown device $value (the table holds [join [dict keys $devices] {, }])"
                }
                lappend chosen $value
            }
            -out {
                set out $value
                set outgiven 1
            }
            -work {set work $value}
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "-jobs must be a whole number of at least 1"
                }
                set jobs $value
            }
            default {fail "unknown option $option"}
        }
    }
    if {[llength $chosen] == 0} {
        set chosen [dict keys $devices]
    } elseif {!$outgiven} {
        fail "a table of some devices needs -out, so that it never replaces the whole table"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {![file exists [lindex [libline tt] 1]]} {
        fail "no $kitname models under PDK_ROOT"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    if {[catch {exec ngspice -v} version] || ![regexp {ngspice-\S+} $version simulator]} {
        fail "cannot read the version of ngspice from \"ngspice -v\""
    }
    set work [file normalize $work]
    file mkdir $work

    # An error outside the callbacks leaves its run counted as running, so it ends the wait
    proc bgerror {message} {
        failed "" $message
        set ::finished 1
    }

    foreach device $chosen {
        lassign [dict get $devices $device] type
        submit sweep_$device [sweepdeck $device $type $lengths data.txt] [list sweepdone $device $type $lengths]
        set sizes {}
        foreach length $lengths {
            foreach width $widths {
                lappend sizes [list $width $length]
            }
        }
        foreach corner $corners {
            submit load_${device}_$corner [loaddeck $device $type $corner $sizes] [list loaddone $device $type $corner $sizes]
        }
    }
    if {!$finished} {
        vwait finished
    }
    if {[llength $failures] > 0} {
        report $out
    }

    # Table
    set text {}
    lappend text "# $kitname kit table for sizing/icsize.tcl"
    lappend text "# Generated by sizing/extract.tcl from $simulator sweeps of the $kitname models. Regenerate it, never edit it."
    lappend text "# I0 in A, lengths and widths in um, gds/ID in 1/V at idgds, W = wextract and |VDS| = vds, tt,"
    lappend text "# fiterr the worst gm/ID error in per cent of the fitted equation between the window's current densities in A."
    lappend text "kit $kitname" "temp $temp" "bias -vds $vds -wextract $wextract -idgds $idgds" "window -low $window(low) -high $window(high)"
    lappend text "lengths [list $lengths]" "widths [list $widths]"
    foreach device $chosen {
        lassign [dict get $devices $device] type wmin
        lappend text "" "device $device -type $type -wmin $wmin"
        foreach length $lengths {
            if {[info exists fit($device,$length)] && [info exists gdsid($device,$length)]} {
                lassign $fit($device,$length) i0 n worst
                lappend text [format "row %s %s -i0 %.4e -n %.4f -gdsid %.4e -fiterr %.1f" $device $length $i0 $n $gdsid($device,$length) $worst]
            } else {
                failed "" "no result for $device at L = $length um"
            }
        }
        foreach length $lengths {
            foreach width $widths {
                foreach corner $corners {
                    if {[info exists unusable($device,$width,$length,$corner)]} {
                        lappend text [list unusable $device $width $length $corner $unusable($device,$width,$length,$corner)]
                    }
                }
            }
        }
    }
    if {[llength $failures] > 0} {
        report $out
    }

    # written beside -out and renamed, so that a failed write leaves the old table whole
    file mkdir [file dirname $out]
    set partial $out.partial
    set channel [open $partial w]
    puts $channel [join $text \n]
    close $channel
    file rename -force $partial $out
    puts "extract: wrote $out"
}
