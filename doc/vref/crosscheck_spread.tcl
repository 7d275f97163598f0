# Pelgrom estimate of the mismatch spread of VREF at tt, 27 C, 1.8 V and code 4.
# usage: tclsh doc/vref/crosscheck_spread.tcl SCRATCH   (after make ref; prints one line a group)
#
# Every device group is perturbed in one ngspice run (alter on the inner device's delvto, or
# on the resistance of the unit's body) and the sensitivity of VREF is taken as a central
# difference. Units that sit in parallel, or in series on one current, move VREF alike, so a
# group of n units contributes (dVREF/dp of the whole group)^2 sigma_unit^2 / n.

source [file join [file dirname [file normalize [info script]]] crosscheck_run.tcl]

namespace eval crossspread {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]

    # steps of the central differences
    variable vtstep 1e-3
    variable rstep 100.0
}

proc crossspread::readtext {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the kit's mismatch coefficient NAME from models_global.spice
proc crossspread::coefficient {name} {
    variable kit
    set text [readtext [file join $kit models_global.spice]]
    if {![regexp -line "^\\+\\s*sw_mm_${name}\\s*=\\s*(\\S+)" $text -> value]} {
        error "models_global.spice: no sw_mm_$name"
    }
    return $value
}

# The nfet_01v8 subcircuit draws its mismatch inside swx_vth and then scales swx_vth by
# width and length factors in delvto, so its sigma is the coefficient's times those factors.
# The other flavours add the mismatch term after the factors.
proc crossspread::scaling {model w l} {
    variable kit
    set text [readtext [file join $kit models_fet.spice]]
    set start [string first ".subckt  $model " $text]
    if {$start < 0} {
        error "models_fet.spice: no subcircuit $model"
    }
    set body [string range $text $start [string first ".subckt" $text [expr {$start + 8}]]]
    if {![regexp {delvto\s*=\s*\{([^\n]*)\}} $body -> delvto]} {
        error "models_fet.spice: no delvto in $model"
    }
    if {![regexp {^swx_vth\*([-+*/.()0-9lw]+)$} $delvto -> factors]} {
        return 1.0
    }
    set factors [regsub -all {\ml\M} $factors double($l)]
    set factors [regsub -all {\mw\M} $factors double($w)]
    return [expr $factors]
}

# Leaf subcircuits and their instances in the top cell, from the xschem netlist
proc crossspread::cells {netlist} {
    set text [regsub -all {\n\+} [readtext $netlist] { }]
    set cells {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set cells $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current {}
        } elseif {$current ne "" && [regexp -nocase {^x} $line]} {
            dict lappend cells $current $line
        }
    }
    return $cells
}

# Groups of alike units as a dict: name -> {kind model w l paths}. Transistors of one name
# (M3_1 to M3_5) are alike when they share their terminals, and each unit is its own group
# otherwise (the M14 stack). Resistor units are alike along one chain, except the tapped units
# of R3: only those below the selected tap set VREF, so each of them is its own group.
proc crossspread::groups {netlist} {
    set cells [cells $netlist]
    set found {}
    foreach line [dict get $cells vref] {
        set words [regexp -all -inline {\S+} $line]
        set instance [string tolower [lindex $words 0]]
        set leaf [lindex $words end]
        if {![dict exists $cells $leaf]} {
            continue
        }
        foreach device [dict get $cells $leaf] {
            set words [regexp -all -inline {\S+} $device]
            set name [string trimleft [string tolower [lindex $words 0]] x]
            set model [lsearch -inline -glob $words sky130_fd_pr__*]
            if {[string match dummy* $name] || $model eq ""} {
                continue
            }
            set terminals [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
            regexp {\mL=(\S+)} $device -> l
            if {[string match *fet* $model]} {
                regexp {\mW=(\S+)} $device -> w
                set kind mos
                set path "@m.xdut.$instance.x$name.m$model\[delvto\]"
            } elseif {[string match *res_high_po_0p35 $model]} {
                set w 0.35
                set kind res
                set path "@r.xdut.$instance.x$name.x0.rbody\[resistance\]"
            } else {
                continue
            }
            set base [expr {[string match r3_* $name] ? $name : [regsub {_\d+$} $name {}]}]
            dict lappend found $instance/$base [list $name $terminals $kind $model $w $l $path]
        }
    }

    set groups {}
    dict for {key units} $found {
        set kind [lindex $units 0 2]
        set alike [expr {$kind eq "res" || [llength [lsort -unique [lmap unit $units {lindex $unit 1}]]] == 1}]
        foreach unit $units {
            lassign $unit name terminals kind model w l path
            set group [expr {$alike ? $key : "[lindex [split $key /] 0]/$name"}]
            if {![dict exists $groups $group]} {
                dict set groups $group [list $kind $model $w $l {}]
            }
            set entry [dict get $groups $group]
            lset entry 4 [linsert [lindex $entry 4] end $path]
            dict set groups $group $entry
        }
    }
    return $groups
}

# alters every path of a group by STEP from its present value
proc crossspread::shift {paths step} {
    set lines {}
    foreach path $paths {
        lappend lines "let p = $path + ($step)" "alter $path = p"
    }
    return $lines
}

# Writes and runs the deck; returns a dict of VREF at nominal (vref) and the sensitivities
# (slope, V per V of threshold or V per ohm of one unit) and the unit resistances.
proc crossspread::sensitivities {scratch groups} {
    variable root
    variable vtstep
    variable rstep
    set netlist [file join $root build ref vref.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set unit [dict get $groups x_res/r1]
    set unit [string range [lindex $unit 4 0] 3 end-[string length .x0.rbody\[resistance\]]]

    set lines [list "VREF sensitivities to threshold and resistor shifts, tt, 27 C, 1.8 V, code 4" \
        ".lib \"\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        ".include $netlist" ".temp 27" "vdd vdd 0 1.8" "vt2 trim2 0 1.8" "vt1 trim1 0 0" "vt0 trim0 0 0" \
        "xdut vdd 0 vref trim0 trim1 trim2 vref" ".control" "set num_threads=1" "set numdgt=12" "op" \
        "let vref = v(vref)" "let rbody = @r.$unit.x0.rbody\[resistance\]" \
        "let rhead = @r.$unit.x0.rhead\[resistance\]" "print vref rbody rhead"]
    set index 0
    dict for {key group} $groups {
        lassign $group kind model w l paths
        set step [expr {$kind eq "mos" ? $vtstep : $rstep}]
        lappend lines {*}[shift $paths $step] "op" "let up$index = v(vref)" "print up$index"
        lappend lines {*}[shift $paths [expr {-2 * $step}]] "op" "let down$index = v(vref)" "print down$index"
        lappend lines {*}[shift $paths $step]
        incr index
    }
    lappend lines ".endc" ".end"

    set output [crossrun $scratch spread.sp [join $lines \n]]

    set figures {}
    foreach name {vref rbody rhead} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} {
            error "spread deck: no $name"
        }
        dict set figures $name $value
    }
    set index 0
    dict for {key group} $groups {
        set step [expr {[lindex $group 0] eq "mos" ? $vtstep : $rstep}]
        if {![regexp -line "^up$index = (\\S+)" $output -> up] || ![regexp -line "^down$index = (\\S+)" $output -> down]} {
            error "spread deck: no figures for $key"
        }
        dict set figures slope $key [expr {($up - $down) / (2 * $step)}]
        incr index
    }
    return $figures
}

# The estimate: a list of {group units sigma_unit slope sigma_vref_mv} sorted by contribution,
# and sigma/mean of VREF, as {rows spread vref_mv}. Leaves named in WITHOUT are left out.
proc crossspread::estimate {scratch {without {}}} {
    variable root
    set groups [groups [file join $root build ref vref.spice]]
    foreach key [dict keys $groups] {
        if {[lindex [split $key /] 0] in $without} {
            dict unset groups $key
        }
    }
    set figures [sensitivities $scratch $groups]
    set vref [dict get $figures vref]

    # one resistor unit: body and head mismatch, in ohm
    set body [expr {[dict get $figures rbody] * [coefficient sky130_fd_pr__res_high_po] / sqrt(0.35 * 72)}]
    set head [expr {[dict get $figures rhead] * [coefficient sky130_fd_pr__res_generic_po_head] / sqrt(0.35)}]
    set sigmares [expr {hypot($body, $head)}]

    set rows {}
    set variance 0.0
    dict for {key group} $groups {
        lassign $group kind model w l paths
        set units [llength $paths]
        if {$kind eq "mos"} {
            set sigma [expr {[coefficient vth0_$model] / sqrt($w * $l) * [scaling $model $w $l]}]
        } else {
            set sigma $sigmares
        }
        set slope [dict get $figures slope $key]
        set part [expr {($slope * $sigma) ** 2 / $units}]
        set variance [expr {$variance + $part}]
        lappend rows [list $key $units $sigma $slope [expr {sqrt($part) * 1e3}]]
    }
    set rows [lsort -real -decreasing -index 4 $rows]
    return [list $rows [expr {sqrt($variance) / $vref}] [expr {$vref * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/vref/crosscheck_spread.tcl SCRATCH"
        exit 1
    }
    lassign [crossspread::estimate [file normalize [lindex $argv 0]]] rows spread vref
    puts [format "%-22s %5s %12s %14s %10s" group units sigma_unit dvref/dp sigma_mv]
    foreach row $rows {
        puts [format "%-22s %5d %12.4g %14.5g %10.4f" {*}$row]
    }
    puts [format "vref_mv %.2f spread %.5f" $vref $spread]
}
