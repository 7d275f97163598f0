# VREF at tt, 125 C, 1.8 V and code 4 with the junction areas (ad, as, pd, ps) of some
# leaves left out of the netlist, to see which junctions lift VREF when hot.
# usage: tclsh doc/vref/junctions.tcl SCRATCH   (after make ref; prints one line a variant)

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set scratch [lindex $argv 0]
if {$scratch eq ""} {
    puts stderr "usage: tclsh doc/vref/junctions.tcl SCRATCH"
    exit 1
}
file mkdir $scratch

set channel [open [file join $root build ref vref.spice]]
set netlist [read $channel]
close $channel

# the netlist with the junction areas of the subcircuits in CELLS removed, or of all with *
proc strip {netlist cells} {
    set out {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set inside [expr {$cells eq "*" || $name in $cells}]
        }
        if {$inside} {
            regsub -all { (ad|as|pd|ps)='[^']*'} $line {} line
        }
        lappend out $line
    }
    return [join $out \n]
}

set variants {
    "as drawn" {}
    "any junction" *
    "pair" ref_dvgs_pair
    "NMOS cascodes" ref_ncascodes
    "PMOS cascodes" ref_cascodes
    "M9" ref_m9
    "trim" ref_trim
}
foreach {label cells} $variants {
    set name [string map {{ } _} $label]
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts $channel [strip $netlist $cells]
    close $channel
    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts $channel "VREF at 125 C with some junction areas left out
.lib \"\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.include $path
.temp 125
vdd vdd 0 1.8
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref
.control
set num_threads=1
op
let vref_mv = v(vref) * 1e3
echo \"vref_mv = \$&vref_mv\"
.endc
.end"
    close $channel
    set output [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} junctions $scratch $deck]
    if {![regexp -line {^vref_mv = (\S+)$} $output -> vref] || ![string is double -strict $vref]} {
        puts stderr "junctions: $label: no VREF"
        exit 1
    }
    puts [format "%-22s VREF %.2f mV" [expr {$cells eq "" ? $label : "without $label"}] $vref]
}
