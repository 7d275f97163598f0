# Drawing in Magic: units, wires, vias, rings and ports, all in nm

namespace eval dum {
    # Magic internal units are 5 nm with the sky130A tech's magscale 1 2
    variable grid 5

    # rules used by the wiring, in nm
    variable rule
    array set rule {
        via1        260
        m1_strip    320
        track       400
        track_space 300
        track_gap   500
        bus         400
        diff_gap    400
        ring_tap    410
        ring_li     330
        ring_cut    170
        ring_m1     330
        ring_corner 300
        ring_gap    700
        well_edge   200
        row_gap     300
        strap_gap   400
        res_gap     480
    }
}

proc dum::internal {nm} {
    variable grid
    if {$nm % $grid != 0} {
        error "coordinate $nm nm is off the $grid nm grid"
    }
    return [expr {$nm / $grid}]
}

proc dum::setbox {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc dum::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# via1 centred on x y, with the box rounded to the grid
proc dum::via1 {x y} {
    variable rule
    set half [expr {$rule(via1) / 2}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# bounding box of one layer's paint inside a box of the edit cell, in nm
proc dum::extent {layer x1 y1 x2 y2} {
    variable grid
    setbox $x1 $y1 $x2 $y2
    select clear
    select area $layer
    # an empty selection still has a bounding box of one unit
    set layers [lindex [what -list] 0]
    set found [select bbox]
    select clear
    if {[llength $layers] == 0 || [llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        return {}
    }
    return [lmap value $found {expr {$value * $grid}}]
}

# Magic's layer for the channel of a kit device (nfet_01v8_lvt -> nfetlvt)
proc dum::channellayer {device} {
    return [string map {_01v8 {} _ {}} $device]
}

# A kit device cell from the generator, loaded for reading. Returns its
# name, the cell it was called from, its bounding box, and the box of the
# layer whose centre, rounded down to the grid, is the reference point of
# every unit of a cell.
proc dum::genunit {device parameters layer what} {
    variable grid
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
    snap internal

    set edit [cellname list self]
    load $unit -silent
    select top cell
    set bbox [lmap value [box values] {expr {$value * $grid}}]
    set core [extent $layer {*}$bbox]
    if {$core eq ""} {
        error "the generator drew no $what for $device"
    }
    lassign $core x1 y1 x2 y2
    set centre [list [expr {(($x1 + $x2) / (2 * $grid)) * $grid}] [expr {(($y1 + $y2) / (2 * $grid)) * $grid}]]
    return [dict create name $unit edit $edit bbox $bbox core $core centre $centre]
}

# Back in the calling cell, the unit's shapes relative to its reference point
proc dum::unitshapes {device generated shapes} {
    set unit [dict get $generated name]
    set edit [dict get $generated edit]
    if {$edit ne "" && $edit ne $unit} {
        load $edit -silent
    }
    dict for {shape box} $shapes {
        if {$box eq ""} {
            error "the generator drew no $shape shape for $device"
        }
    }

    lassign [dict get $generated centre] centrex centrey
    set shift [list $centrex $centrey $centrex $centrey]
    set relative [dict create name $unit origin [list [expr {-$centrex}] [expr {-$centrey}]]]
    dict for {shape box} [dict merge [dict create bbox [dict get $generated bbox]] $shapes] {
        dict set relative $shape [lmap value $box offset $shift {expr {$value - $offset}}]
    }
    return $relative
}

# One finger of the device with its gate contact on top, its shapes
# relative to the channel centre
proc dum::unitcell {device wnm lnm} {
    set parameters [list w [um $wnm] l [um $lnm] m 1 nf 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set generated [genunit $device $parameters [channellayer $device] channel]
    lassign [dict get $generated bbox] bx1 by1 bx2 by2
    lassign [dict get $generated core] cx1 cy1 cx2 cy2
    set type [string index $device 0]
    set shapes [dict create channel [dict get $generated core] \
        diff [extent ${type}diff,${type}dc $bx1 $by1 $bx2 $by2] \
        left [extent metal1 $bx1 $cy1 $cx1 $cy2] \
        right [extent metal1 $cx2 $cy1 $bx2 $cy2] \
        gate [extent metal1 $cx1 $cy2 $cx2 $by2]]
    return [unitshapes $device $generated $shapes]
}

# Place a unit so that its channel centre lands on x y
proc dum::placeunit {unit instance x y} {
    snap internal
    lassign [dict get $unit origin] ox oy
    setbox $x $y $x $y
    getcell [dict get $unit name] child 0 0 parent [internal [expr {$x + $ox}]] [internal [expr {$y + $oy}]]
    identify $instance
    select clear
}

# Closed tap ring whose inner edge is the given box. Returns the ring's
# outer and inner boxes and the centre line of each side.
proc dum::ring {kind x1 y1 x2 y2} {
    variable rule
    if {$kind eq "nwell"} {
        set tap nsd
        set contact nsc
    } else {
        set tap psd
        set contact psc
    }
    set width $rule(ring_tap)
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set half [expr {$width / 2}]
    set lx [expr {$x1 - $half}]
    set rx [expr {$x2 + $half}]
    set by [expr {$y1 - $half}]
    set ty [expr {$y2 + $half}]

    # tap, li and metal1 loops
    foreach {layer size} [list $tap $width locali $rule(ring_li) metal1 $rule(ring_m1)] {
        set h [expr {$size / 2}]
        rect $layer [expr {$lx - $h}] [expr {$by - $h}] [expr {$rx + $h}] [expr {$by + $h}]
        rect $layer [expr {$lx - $h}] [expr {$ty - $h}] [expr {$rx + $h}] [expr {$ty + $h}]
        rect $layer [expr {$lx - $h}] [expr {$by - $h}] [expr {$lx + $h}] [expr {$ty + $h}]
        rect $layer [expr {$rx - $h}] [expr {$by - $h}] [expr {$rx + $h}] [expr {$ty + $h}]
    }

    # contact strips, kept clear of the corners
    set h [expr {$rule(ring_cut) / 2}]
    set clear [expr {$half + $rule(ring_corner)}]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$lx + $clear}] [expr {$by - $h}] [expr {$rx - $clear}] [expr {$by + $h}]
        rect $layer [expr {$lx + $clear}] [expr {$ty - $h}] [expr {$rx - $clear}] [expr {$ty + $h}]
        rect $layer [expr {$lx - $h}] [expr {$by + $clear}] [expr {$lx + $h}] [expr {$ty - $clear}]
        rect $layer [expr {$rx - $h}] [expr {$by + $clear}] [expr {$rx + $h}] [expr {$ty - $clear}]
    }
    return [dict create outer [list $ox1 $oy1 $ox2 $oy2] inner [list $x1 $y1 $x2 $y2] \
        left $lx right $rx bottom $by top $ty]
}

# An empty cell of that name, loaded for editing. Magic cannot delete a
# cell that another loaded cell places, and would draw over the old one.
proc dum::newcell {command name} {
    drop $name
    if {[cellname list exists $name] ni {0 {}}} {
        fail $command "$name is placed in [join [cellname list parents $name] {, }], which Magic holds, so it cannot be drawn afresh"
    }
    cellname create $name
    load $name -silent
    snap internal
}

# Drop a cell from Magic. There is no prompt, because a DRC run alone marks
# a cell as modified. A cell placed in another loaded cell stays.
proc dum::drop {cell} {
    if {[cellname list exists $cell] ni {0 {}}} {
        cellname delete $cell -noprompt
    }
}

# Save a cell with its unit beside it, from inside the folder so that the
# cell names its unit without a path
proc dum::savecell {outdir name unitname} {
    set here [pwd]
    cd $outdir
    try {
        load $unitname -silent
        save $unitname
        load $name -silent
        select top cell
        save $name
    } finally {
        cd $here
    }
}

# A port label on metal in the edit cell
proc dum::portlabel {name layer x1 y1 x2 y2 index {use signal}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make $index
    magic::port use $use
    magic::port class inout
    select clear
}
