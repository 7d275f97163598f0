# Area of the reference's resistor array in high poly and in xhigh poly units of the same resistance
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/vref/resistor_area.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root dumal]
package require dumal
random seed 1

set outdir [file join $root build doc resistor_area]
set units {
    res_high_po_0p35 72
    res_xhigh_po_0p35 9.87
}

# Magic gives its scale as a float just under 0.005 um, so sizes are rounded to the nm.
set micron [cif scale out]
set margin 0.125

# build and measure
set rows {}
if {[catch {
    foreach {device length} $units {
        set cell [dum::resarray -dev $device -l $length -units 93 \
            -groups {R1:15 R2:36 RB:6 R3F:28 R3:8} -taps R3:8 -dummies 1 -outdir $outdir]
        load $cell
        select top cell
        lassign [box values] left bottom right top
        set width [expr {round(($right - $left) * $micron * 1000) / 1000.0}]
        set height [expr {round(($top - $bottom) * $micron * 1000) / 1000.0}]
        set area [expr {$width * $height}]
        set grown [expr {($width + 2 * $margin) * ($height + 2 * $margin)}]
        lappend rows [format "%-62s %9.3f %9.3f %10.1f %10.1f" $cell $width $height $area $grown]
    }
} message]} {
    puts stderr $::errorInfo
    exit 1
}

puts [format "%-62s %9s %9s %10s %10s" cell width_um height_um box_um2 grown_um2]
puts [join $rows \n]
quit -noprompt
