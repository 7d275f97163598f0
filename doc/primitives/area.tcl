# Bounding box area of each signed-off cell, as drawn and grown by 125 nm a side
# A script that sets folder and cells before sourcing this one measures its own cells.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists folder]} {
    set folder [file join $root build dumal]
}
addpath $folder

if {![info exists cells]} {
    set cells {
        mirror_pfet_01v8_w5_l3_r112_ABCCBA
        mirror_nfet_01v8_w5_l3_r112_ABCCBA
        mirror_pfet_01v8_lvt_w2_l0p35_r11_ABBA
        mirror_nfet_01v8_lvt_w0p42_l0p15_r12_ABBA
        pair_nfet_01v8_w10_l3_ABBA_BAAB
        resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8
        mirror_nfet_01v8_w2_l1_r11_ABBA_guard
    }
}

# Magic gives its scale as a float just under 0.005 um, so sizes are rounded to the nm.
set micron [cif scale out]
set margin 0.125

# Magic loads a missing cell as a new empty one, so look for the files first.
foreach cell $cells {
    if {![file exists [file join $folder $cell.mag]]} {
        puts stderr "area.tcl: no $cell.mag in $folder, run make ref first"
        exit 1
    }
}

# measure
set rows {}
foreach cell $cells {
    load $cell
    select top cell
    lassign [box values] left bottom right top
    set width [expr {round(($right - $left) * $micron * 1000) / 1000.0}]
    set height [expr {round(($top - $bottom) * $micron * 1000) / 1000.0}]
    set area [expr {$width * $height}]
    set grown [expr {($width + 2 * $margin) * ($height + 2 * $margin)}]
    lappend rows [format "%-68s %9.3f %9.3f %10.4f %10.4f" $cell $width $height $area $grown]
}

puts [format "%-68s %9s %9s %10s %10s" cell width_um height_um box_um2 grown_um2]
puts [join $rows \n]
quit -noprompt
