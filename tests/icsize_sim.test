# tcltest suite: icsize sizes from the kit table against ngspice runs of the same devices

package require tcltest
namespace import ::tcltest::*

set root $::testroot
set icsize [file join $root sizing icsize.tcl]
source [file join $root sizing knee.tcl]
set scratch [file join $root build tests icsize_sim]
file delete -force $scratch
file mkdir $scratch
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# One figure of the icsize table, by its first word
proc sized {quantity args} {
    set output [exec tclsh $::icsize {*}$args]
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $quantity} {
            set value [lindex $line 1]
            if {![string is double -strict $value]} {
                error "icsize printed \"$line\""
            }
            return $value
        }
    }
    error "icsize printed no $quantity row:\n$output"
}

# Runs a deck and returns what it echoed as "name = value"
proc simulate {name deck} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status || [regexp -line {^\s*(Error|Fatal)} $output]} {
        error "ngspice failed on $name:\n$output"
    }
    set values {}
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $key $value
    }
    return $values
}

# Diode-connected device fed a current: the model's own gm, ID and |VGS|
proc diode {name device type width length current} {
    set model sky130_fd_pr__$device
    set instance m.xm1.m$model
    if {$type eq "n"} {
        set circuit "ib 0 g $current\nxm1 g g 0 0 $model w=$width l=$length\nlet vgs = v(g)"
    } else {
        set circuit "vdd vdd 0 1.8\nib g 0 $current\nxm1 g g vdd vdd $model w=$width l=$length\nlet vgs = 1.8 - v(g)"
    }
    set netlist [lrange [split $circuit \n] 0 end-1]
    set deck [list "* $name: diode-connected $device at $current" ".lib $::library tt" \
        ".option temp=27 tnom=27 reltol=1e-6 abstol=1e-15" {*}$netlist \
        ".control" "set num_threads=1" "op" [lindex [split $circuit \n] end] \
        "let gm = @$instance\[gm\]" "let id = @$instance\[id\]" \
        {echo "gm = $&gm"} {echo "id = $&id"} {echo "vgs = $&vgs"} ".endc" ".end"]
    set values [simulate $name [join $deck \n]]
    foreach key {gm id vgs} {
        if {![dict exists $values $key]} {
            error "$name: no $key in the run"
        }
    }
    return $values
}

# Every comparison of this suite is |icsize / ngspice - 1| against its own limit,
# which is set beside its case below.
set limits {}

proc offby {predicted measured} {
    expr {abs($predicted / $measured - 1.0)}
}

proc within {case predicted measured} {
    set limit [dict get $::limits $case]
    foreach value [list $predicted $measured] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            return "$case: \"$value\" is not a number"
        }
    }
    if {$measured == 0} {
        return "$case: the ngspice figure is zero"
    }
    set off [offby $predicted $measured]
    if {$off <= $limit} {
        return ok
    }
    return [format "%s: icsize %.4g against ngspice %.4g is %.2f %% off, above the %g %% limit" \
        $case $predicted $measured [expr {100.0 * $off}] [expr {100.0 * $limit}]]
}

# A gm/ID limit inside the fitting window is the error of the Sizing note's checks
# rounded up to a whole per cent, plus one point. The point covers a fresh table whose
# I0 and n move by up to 0.5 % (the extract suite's tolerance) and another ngspice build.

# gm/ID, weak inversion: 25.44 against 25.00 /V (1.8 %) in the Sizing note
dict set limits gmid-weak-nfet 0.03
test gmid-weak-nfet {nfet_01v8 at 200 nA, IC 0.009, L 3: gm/ID within 3 % of ngspice} -body {
    set options {-dev nfet_01v8 -id 200n -ic 0.009 -l 3}
    set width [sized W {*}$options]
    set predicted [sized gm/ID {*}$options]
    set run [diode weak_nfet nfet_01v8 n $width 3 200n]
    set simulated [expr {[dict get $run gm] / [dict get $run id]}]
    puts [format "gmid-weak-nfet: W %.2f um, icsize %.2f /V, ngspice %.2f /V, %.2f %% off" $width $predicted $simulated [expr {100 * [offby $predicted $simulated]}]]
    within gmid-weak-nfet $predicted $simulated
} -result ok

# gm/ID, strong inversion: 5.42 against 4.39 /V (23.6 %). IC 20 is 21 uA a square, above
# the fitting window, and equation (8) leaves out mobility reduction and velocity
# saturation, so this limit measures the equation's form and not the fit. It is
# 24 % plus the same one point, and a 0.5 % move of I0 and n can shift this case by
# about 0.9 points.
dict set limits gmid-strong-nfet 0.25
test gmid-strong-nfet {nfet_01v8 at 20 uA, IC 20, L 3: gm/ID within 25 % of ngspice} -body {
    set options {-dev nfet_01v8 -id 20u -ic 20 -l 3}
    set width [sized W {*}$options]
    set predicted [sized gm/ID {*}$options]
    set run [diode strong_nfet nfet_01v8 n $width 3 20u]
    set simulated [expr {[dict get $run gm] / [dict get $run id]}]
    puts [format "gmid-strong-nfet: W %.2f um, icsize %.2f /V, ngspice %.2f /V, %.2f %% off" $width $predicted $simulated [expr {100 * [offby $predicted $simulated]}]]
    within gmid-strong-nfet $predicted $simulated
} -result ok

# gm/ID, the pMOS mirror the reference uses, in moderate inversion: 16.27 against
# 16.88 /V (3.6 %)
dict set limits gmid-moderate-pfet 0.05
test gmid-moderate-pfet {pfet_01v8 at 150 nA, IC 0.25, L 3: gm/ID within 5 % of ngspice} -body {
    set options {-dev pfet_01v8 -id 150n -ic 0.25 -l 3}
    set width [sized W {*}$options]
    set predicted [sized gm/ID {*}$options]
    set run [diode moderate_pfet pfet_01v8 p $width 3 150n]
    set simulated [expr {[dict get $run gm] / [dict get $run id]}]
    puts [format "gmid-moderate-pfet: W %.2f um, icsize %.2f /V, ngspice %.2f /V, %.2f %% off" $width $predicted $simulated [expr {100 * [offby $predicted $simulated]}]]
    within gmid-moderate-pfet $predicted $simulated
} -result ok

# ID-VDS sweep of nfet_01v8 at L 3 with its gate held, from 1 mV to top in 1 mV steps,
# and its knee in mV against the line fitted between fitlow and fithigh
proc kneeof {name width gate top fitlow fithigh} {
    set data [file join $::scratch $name.txt]
    set deck [list "* knee of nfet_01v8, $name" ".lib $::library tt" \
        ".option temp=27 tnom=27 reltol=1e-6 abstol=1e-15" "vg g 0 $gate" "vd d 0 0.5" \
        "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=$width l=3" \
        ".control" "set num_threads=1" "set wr_singlescale" "dc vd 0.001 $top 0.001" \
        "let id = -i(vd)" "wrdata $data id" {echo "done = 1"} ".endc" ".end"]
    simulate ${name}_sweep [join $deck \n]
    set channel [open $data]
    set vds {}
    set ids {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line voltage current
        lappend vds $voltage
        lappend ids $current
    }
    close $channel
    expr {1000.0 * [knee $vds $ids $fitlow $fithigh]}
}

# VDSAT of equation (9) against the knee of the weak-inversion device, with the line
# fitted between 0.4 and 0.9 V. The review found 113 mV there, and the Sizing note
# has 103.9 against 112.0 mV (7.2 %).
dict set limits vdsat-knee-weak-nfet 0.20
test vdsat-knee-weak-nfet {the knee of nfet_01v8 at 200 nA, IC 0.009, L 3 is within 20 % of VDSAT} -body {
    set options {-dev nfet_01v8 -id 200n -ic 0.009 -l 3}
    set width [sized W {*}$options]
    set vdsat [sized VDSAT {*}$options]
    set gate [dict get [diode knee_bias nfet_01v8 n $width 3 200n] vgs]
    set measured [kneeof knee_weak $width $gate 1.0 0.4 0.9]
    puts [format "vdsat-knee-weak-nfet: equation %.1f mV, knee %.1f mV, %.2f %% off" $vdsat $measured [expr {100 * [offby $vdsat $measured]}]]
    within vdsat-knee-weak-nfet $vdsat $measured
} -result ok

# The same for the strong-inversion device. At IC 20 the device is not yet saturated
# at 0.4 V, so the sweep runs to 1.8 V and the line is fitted between 1.0 and 1.8 V.
# The limit is that of the gm/ID case at the same bias, because equation (9) rests on
# the same sqrt(IC) that equation (8) already misses by 23.6 % there.
dict set limits vdsat-knee-strong-nfet 0.25
test vdsat-knee-strong-nfet {the knee of nfet_01v8 at 20 uA, IC 20, L 3 is within 25 % of VDSAT} -body {
    set options {-dev nfet_01v8 -id 20u -ic 20 -l 3}
    set width [sized W {*}$options]
    set vdsat [sized VDSAT {*}$options]
    set gate [dict get [diode knee_strong_bias nfet_01v8 n $width 3 20u] vgs]
    set measured [kneeof knee_strong $width $gate 1.8 1.0 1.8]
    puts [format "vdsat-knee-strong-nfet: equation %.1f mV, knee %.1f mV, %.2f %% off" $vdsat $measured [expr {100 * [offby $vdsat $measured]}]]
    within vdsat-knee-strong-nfet $vdsat $measured
} -result ok

# gds/ID of the table against the model's own gds at the table's bias
dict set limits gdsid-pfet-l3 0.10
test gdsid-pfet-l3 {the table's gds/ID of pfet_01v8 at L 3 is within 10 % of the model's gds/ID} -body {
    set table [sized gds/ID -dev pfet_01v8 -id 150n -ic 0.25 -l 3]
    set gate [dict get [diode gds_bias pfet_01v8 p 10 3 150n] vgs]
    set instance m.xm1.msky130_fd_pr__pfet_01v8
    set deck [list "* gds of pfet_01v8 at 150 nA" ".lib $::library tt" \
        ".option temp=27 tnom=27 reltol=1e-6 abstol=1e-15" "vdd vdd 0 1.8" \
        "vg g 0 [expr {1.8 - $gate}]" "vd d 0 0.9" \
        "xm1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3" \
        ".control" "set num_threads=1" "op" "let gds = @$instance\[gds\]" "let id = @$instance\[id\]" \
        "let ratio = abs(gds / id)" {echo "ratio = $&ratio"} ".endc" ".end"]
    set model [dict get [simulate gds_op [join $deck \n]] ratio]
    puts [format "gdsid-pfet-l3: table %.5f /V, model %.5f /V, %.2f %% off" $table $model [expr {100 * [offby $table $model]}]]
    within gdsid-pfet-l3 $table $model
} -result ok

# the nMOS figure is ten times the pMOS one at L 3, so it gets its own check
dict set limits gdsid-nfet-l3 0.10
test gdsid-nfet-l3 {the table's gds/ID of nfet_01v8 at L 3 is within 10 % of the model's gds/ID} -body {
    set table [sized gds/ID -dev nfet_01v8 -id 200n -ic 0.009 -l 3]
    set gate [dict get [diode gds_bias_n nfet_01v8 n 10 3 150n] vgs]
    set instance m.xm1.msky130_fd_pr__nfet_01v8
    set deck [list "* gds of nfet_01v8 at 150 nA" ".lib $::library tt" \
        ".option temp=27 tnom=27 reltol=1e-6 abstol=1e-15" \
        "vg g 0 $gate" "vd d 0 0.9" \
        "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=3" \
        ".control" "set num_threads=1" "op" "let gds = @$instance\[gds\]" "let id = @$instance\[id\]" \
        "let ratio = abs(gds / id)" {echo "ratio = $&ratio"} ".endc" ".end"]
    set model [dict get [simulate gds_op_n [join $deck \n]] ratio]
    puts [format "gdsid-nfet-l3: table %.5f /V, model %.5f /V, %.2f %% off" $table $model [expr {100 * [offby $table $model]}]]
    within gdsid-nfet-l3 $table $model
} -result ok

# Limits, each just past on both sides and just inside, around the figure its case
# measured. The arguments are the ngspice figure, then icsize figures just above and
# just below the limit, then just inside it on each side.
proc verdicts {case measured args} {
    lmap predicted $args {
        expr {[within $case $predicted $measured] eq "ok" ? "pass" : "fail"}
    }
}

test limit-gmid-weak-nfet {3 %: 25.76 and 24.24 /V against 25.00 fail, 25.74 and 24.26 pass} -body {
    verdicts gmid-weak-nfet 25.00 25.76 24.24 25.74 24.26
} -result {fail fail pass pass}

test limit-gmid-strong-nfet {25 %: 5.49 and 3.29 /V against 4.39 fail, 5.48 and 3.30 pass} -body {
    verdicts gmid-strong-nfet 4.39 5.49 3.29 5.48 3.30
} -result {fail fail pass pass}

test limit-gmid-moderate-pfet {5 %: 17.73 and 16.03 /V against 16.88 fail, 17.72 and 16.04 pass} -body {
    verdicts gmid-moderate-pfet 16.88 17.73 16.03 17.72 16.04
} -result {fail fail pass pass}

test limit-vdsat-knee-weak-nfet {20 %: 134.5 and 89.5 mV against 112.0 fail, 134.3 and 89.7 pass} -body {
    verdicts vdsat-knee-weak-nfet 112.0 134.5 89.5 134.3 89.7
} -result {fail fail pass pass}

test limit-vdsat-knee-strong-nfet {25 %: 535.5 and 320.5 mV against 428.0 fail, 534.5 and 321.5 pass} -body {
    verdicts vdsat-knee-strong-nfet 428.0 535.5 320.5 534.5 321.5
} -result {fail fail pass pass}

test limit-gdsid-pfet-l3 {10 %: 0.01409 and 0.01151 /V against 0.0128 fail, 0.01407 and 0.01153 pass} -body {
    verdicts gdsid-pfet-l3 0.0128 0.01409 0.01151 0.01407 0.01153
} -result {fail fail pass pass}

test limit-gdsid-nfet-l3 {10 %: 0.1346 and 0.1100 /V against 0.1223 fail, 0.1345 and 0.1101 pass} -body {
    verdicts gdsid-nfet-l3 0.1223 0.1346 0.1100 0.1345 0.1101
} -result {fail fail pass pass}

test limit-every-case {the limits are those of the seven cases above, each tested just past} -body {
    dict keys $limits
} -result {gmid-weak-nfet gmid-strong-nfet gmid-moderate-pfet vdsat-knee-weak-nfet vdsat-knee-strong-nfet gdsid-pfet-l3 gdsid-nfet-l3}

test within-message {a figure past its limit is reported with both figures and the limit} -body {
    within gmid-weak-nfet 25.76 25.00
} -result {gmid-weak-nfet: icsize 25.76 against ngspice 25 is 3.04 % off, above the 3 % limit}

test within-garbled {a figure that is no number, a nan and a zero ngspice figure fail} -body {
    list [within gmid-weak-nfet 25.4x 25.00] [within gmid-weak-nfet NaN 25.00] [within gmid-weak-nfet 25.44 0.0]
} -result {{gmid-weak-nfet: "25.4x" is not a number} {gmid-weak-nfet: "NaN" is not a number} {gmid-weak-nfet: the ngspice figure is zero}}

test within-unknown-case {a case without a limit fails rather than passing} -body {
    within gmid-other 25.00 25.00
} -returnCodes error -match glob -result {key "gmid-other" not known in dictionary}
