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

proc ratio {value reference} {
    expr {abs($value / $reference - 1.0)}
}

# gm/ID, weak inversion: the case the design review quotes (26.0 against 25.3 /V)
test gmid-weak-nfet {nfet_01v8 at 200 nA, IC 0.009, L 3: gm/ID within 25 % of ngspice} -body {
    set options {-dev nfet_01v8 -id 200n -ic 0.009 -l 3}
    set width [sized W {*}$options]
    set predicted [sized gm/ID {*}$options]
    set run [diode weak_nfet nfet_01v8 n $width 3 200n]
    set simulated [expr {[dict get $run gm] / [dict get $run id]}]
    puts [format "gmid-weak-nfet: W %.2f um, icsize %.2f /V, ngspice %.2f /V" $width $predicted $simulated]
    expr {[ratio $predicted $simulated] <= 0.25}
} -result 1

# gm/ID, strong inversion
test gmid-strong-nfet {nfet_01v8 at 20 uA, IC 20, L 3: gm/ID within 25 % of ngspice} -body {
    set options {-dev nfet_01v8 -id 20u -ic 20 -l 3}
    set width [sized W {*}$options]
    set predicted [sized gm/ID {*}$options]
    set run [diode strong_nfet nfet_01v8 n $width 3 20u]
    set simulated [expr {[dict get $run gm] / [dict get $run id]}]
    puts [format "gmid-strong-nfet: W %.2f um, icsize %.2f /V, ngspice %.2f /V" $width $predicted $simulated]
    expr {[ratio $predicted $simulated] <= 0.25}
} -result 1

# gm/ID, the pMOS mirror the reference uses, in moderate inversion
test gmid-moderate-pfet {pfet_01v8 at 150 nA, IC 0.25, L 3: gm/ID within 25 % of ngspice} -body {
    set options {-dev pfet_01v8 -id 150n -ic 0.25 -l 3}
    set width [sized W {*}$options]
    set predicted [sized gm/ID {*}$options]
    set run [diode moderate_pfet pfet_01v8 p $width 3 150n]
    set simulated [expr {[dict get $run gm] / [dict get $run id]}]
    puts [format "gmid-moderate-pfet: W %.2f um, icsize %.2f /V, ngspice %.2f /V" $width $predicted $simulated]
    expr {[ratio $predicted $simulated] <= 0.25}
} -result 1

# VDSAT of equation (9) against the knee of an ID-VDS sweep of the weak-inversion
# device, with the line fitted between 0.4 and 0.9 V; the review found 113 mV there
test vdsat-knee-weak-nfet {the knee of nfet_01v8 at 200 nA, IC 0.009, L 3 is within 20 % of VDSAT} -body {
    set options {-dev nfet_01v8 -id 200n -ic 0.009 -l 3}
    set width [sized W {*}$options]
    set vdsat [sized VDSAT {*}$options]
    set gate [dict get [diode knee_bias nfet_01v8 n $width 3 200n] vgs]
    set data [file join $::scratch knee_nfet.txt]
    set deck [list "* knee of nfet_01v8 at 200 nA" ".lib $::library tt" \
        ".option temp=27 tnom=27 reltol=1e-6 abstol=1e-15" "vg g 0 $gate" "vd d 0 0.5" \
        "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=$width l=3" \
        ".control" "set num_threads=1" "set wr_singlescale" "dc vd 0.001 1.0 0.001" \
        "let id = -i(vd)" "wrdata $data id" {echo "done = 1"} ".endc" ".end"]
    simulate knee_sweep [join $deck \n]
    set channel [open $data]
    set vds {}
    set ids {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line voltage current
        lappend vds $voltage
        lappend ids $current
    }
    close $channel
    set measured [expr {1000.0 * [knee $vds $ids 0.4 0.9]}]
    puts [format "vdsat-knee-weak-nfet: equation %.1f mV, knee %.1f mV" $vdsat $measured]
    expr {[ratio $vdsat $measured] <= 0.20}
} -result 1

# gds/ID of the table against the model's own gds at the table's bias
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
    puts [format "gdsid-pfet-l3: table %.4f /V, model %.4f /V" $table $model]
    expr {[ratio $table $model] <= 0.10}
} -result 1

# the nMOS figure is ten times the pMOS one at L 3, so it gets its own check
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
    puts [format "gdsid-nfet-l3: table %.4f /V, model %.4f /V" $table $model]
    expr {[ratio $table $model] <= 0.10}
} -result 1
