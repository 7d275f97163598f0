# Area of the reference's resistor array in high poly and in xhigh poly units of the same resistance
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/vref/resistor_area.tcl

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] dumal]
package require dumal
random seed 1

set folder [file join [file dirname [file dirname $here]] build doc resistor_area]
set cells {}
if {[catch {
    foreach {device length} {res_high_po_0p35 72 res_xhigh_po_0p35 9.87} {
        lappend cells [dum::resarray -dev $device -l $length -units 93 \
            -groups {R1:15 R2:36 RB:6 R3F:28 R3:8} -taps R3:8 -dummies 1 -outdir $folder]
    }
} message]} {
    puts stderr $::errorInfo
    exit 1
}

# the Primitives note's measure of a cell
source [file join [file dirname $here] primitives area.tcl]
