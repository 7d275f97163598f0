# dum::guard: a closed tap ring around an existing cell, in a cell of its own

namespace eval dum {
    variable ringkinds {pwell nwell}

    # Gap from the wrapped cell's bounding box to the ring's inner edge, in nm.
    # 300 is the smallest round value that clears the kit's 270 nm spacing of
    # diffusion to tap when a cell's diffusion reaches its bounding box.
    variable guardgap 300

    # n-type MOS channels and diffusions, which an n-well ring would swallow
    variable ntypelayers {ntransistor scntransistor sramnfet srampassfet nntransistor
        mvntransistor mvnntransistor mvntransistoresd nfetlvt nsonos
        ndiffusion mvndiffusion ndcontact mvndcontact}
}

proc dum::guard {args} {
    variable ringkinds
    variable guardgap
    variable rule
    set command dum::guard

    # The default folder is read without linking dum::outdir, which dict with
    # would otherwise overwrite with this call's -outdir.
    set defaults [dict create cell {} ring {} tie {} name {} outdir $::dum::outdir]
    set options [options $command $args $defaults {cell ring tie}]
    dict with options {}

    # checks on the arguments
    if {$ring ni $ringkinds} {
        fail $command "unknown -ring kind \"$ring\", expected one of [join $ringkinds {, }]"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $tie]} {
        fail $command "-tie \"$tie\" is not a net name, use a letter followed by letters, digits or underscores"
    }
    checkname $command $cell
    if {$name eq ""} {
        set name ${cell}_guard
    }
    checkname $command $name
    if {$name eq $cell} {
        fail $command "-name $name names the wrapped cell itself, the ring needs a cell of its own"
    }
    checklayout $command $outdir $cell

    # DRC stays off while we draw, because Magic 8.3 crashes in a later DRC
    # run when a cell it was still to check has been dropped.
    set checking [drc status]
    drc off

    # Work from inside the folder. Magic reads subcells only when it needs
    # them, from the working folder, and the saved cell then names the
    # wrapped cell without a path.
    set here [pwd]
    cd $outdir
    try {
        # checks on the wrapped cell
        set wrapped [readwrapped $command $outdir $cell $name]
        set ports [dict get $wrapped ports]
        set ntype [dict get $wrapped ntype]
        if {$ring eq "nwell" && $ntype ne ""} {
            fail $command "$cell has n-type MOS diffusion ([join $ntype {, }]), which an nwell ring would put in its well"
        }
        set tieuse [expr {$ring eq "pwell" ? "ground" : "power"}]
        set joined {}
        foreach port $ports {
            lassign $port portname layer box use
            if {![string equal -nocase $portname $tie]} {
                continue
            }
            if {$portname ne $tie} {
                fail $command "-tie $tie differs from $cell's $use port $portname only in case, which netlists do not tell apart"
            }
            if {$use ne $tieuse} {
                fail $command "-tie $tie clashes with $cell's $use port $tie (the $ring ring ties to a $tieuse port)"
            }
            set joined $port
        }
        set bbox [dict get $wrapped bbox]
        set inner [lmap value $bbox sign {-1 -1 1 1} {expr {$value + $sign * $guardgap}}]
        if {$joined ne ""} {
            set side [strapside $command $cell $joined $bbox]
        }

        # ring around the wrapped cell
        cellname create $name
        load $name -silent
        snap internal
        setbox 0 0 0 0
        getcell $cell child 0 0 parent 0 0
        identify $cell
        select clear
        set drawn [ring $ring {*}$inner]
        set outer [dict get $drawn outer]
        if {$ring eq "nwell"} {
            lassign $outer x1 y1 x2 y2
            set edge $rule(well_edge)
            rect nwell [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
        }

        # the wrapped cell's ports again on top-cell paint, the tie last
        set index 1
        foreach port $ports {
            lassign $port portname layer box use class
            rect $layer {*}$box
            label $portname c $layer
            magic::port make $index
            magic::port use $use
            magic::port class $class
            select clear
            incr index
        }
        set inside [lmap port $ports {lindex $port 0}]
        set names $inside
        if {$joined eq ""} {
            # on the ring's lower left metal1 corner
            set half [expr {$rule(ring_m1) / 2}]
            set x [dict get $drawn left]
            set y [dict get $drawn bottom]
            portlabel $tie metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] \
                $index $tieuse
            lappend names $tie
        } else {
            strap $joined $side $drawn
        }

        save $name
    } finally {
        # a cell left holding the wrapped cell keeps a later build of it from replacing it
        drop $name
        drop $cell
        cd $here
        if {$checking} {
            drc on
        }
    }

    set netlist [list "* $name, written by $command" ".subckt $name [join $names]" \
        [join [concat x$cell $inside $cell]] ".ends $name"]
    set record [dict create cell $name wrapped $cell ports $names \
        guard [dict create kind $ring tie $tie outer $outer inner $inner]]
    writefiles [dict create \
        [file join $outdir $name.spice] "[join $netlist \n]\n" \
        [file join $outdir $name.place.json] [guardrecordtext $record]]
    return $name
}

# A whole Magic file of the loaded technology. It is read before Magic sees
# it, because Magic loads a broken file as an empty or partial cell.
proc dum::checklayout {command outdir cell} {
    set path [file join $outdir $cell.mag]
    if {![file isfile $path]} {
        fail $command "there is no cell $cell in $outdir ($cell.mag is missing)"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        fail $command "$path is not a whole Magic layout, it must begin with \"magic\" and end with \"<< end >>\""
    }
    set tech [lsearch -inline -regexp $lines {^tech }]
    if {$tech ne "tech [tech name]"} {
        fail $command "$path is drawn in \"[string range $tech 5 end]\", not in [tech name]"
    }
}

# The wrapped cell as the working folder holds it: its bounding box in nm,
# its ports in order as {name layer box use class}, and the n-type MOS layers
# it holds
proc dum::readwrapped {command outdir cell name} {
    variable grid
    variable ntypelayers

    # Magic keeps one cell a name, and a copy already loaded may come from
    # another folder, so it is dropped and read again
    foreach stale [list $name $cell] {
        drop $stale
        if {[cellname list exists $stale] ni {0 {}}} {
            fail $command "$stale is placed in [join [cellname list parents $stale] {, }], which Magic holds, so it cannot be read or drawn afresh"
        }
    }

    load $cell -silent
    snap internal
    select top cell
    set bbox [lmap value [box values] {expr {$value * $grid}}]
    select clear
    select area
    set contents [concat {*}[what -list]]
    select clear
    if {$contents eq ""} {
        fail $command "$cell is empty"
    }

    # Labels of the top cell alone, read while the subcells are not expanded.
    # Magic lists the text and box of every selected label twice.
    select top cell
    select area labels
    set texts [setlabel text]
    set boxes [setlabel box]
    set labels [lsearch -all -inline -exact -index 2 [lindex [what -list] 1] {}]
    select clear

    set ports {}
    for {set index [magic::port first]} {$index >= 0} {set index [magic::port $index next]} {
        set portname [magic::port $index name]
        if {[lsearch -exact -index 0 $ports $portname] >= 0} {
            fail $command "$cell has two ports named $portname"
        }
        set at [lsearch -exact $texts $portname]
        set layer [lindex [lsearch -inline -exact -index 0 $labels $portname] 1]
        if {$at < 0 || $layer eq ""} {
            fail $command "$cell's port $portname has no label in its top cell"
        }
        lassign [lindex $boxes $at] x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} {
            fail $command "$cell's port $portname is a point label, so it has no shape to draw again"
        }
        set box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $grid}}]
        lappend ports [list $portname $layer $box [magic::port $index use] [magic::port $index class]]
    }

    # paint of every level, for the diffusion check and the strap
    select top cell
    expand
    setbox {*}$bbox
    select clear
    select area [join $ntypelayers ,]
    set ntype [lindex [what -list] 0]
    select clear
    return [dict create bbox $bbox ports $ports ntype $ntype]
}

# The first side of the wrapped cell that a strap from its tie port reaches
# without crossing other shapes on the port's layer
proc dum::strapside {command cell port bbox} {
    lassign $port portname layer box
    if {$layer ni {metal1 metal2}} {
        fail $command "$cell's port $portname is on $layer, a strap to the ring needs it on metal1 or metal2"
    }
    lassign $bbox bx1 by1 bx2 by2
    lassign $box x1 y1 x2 y2
    foreach side {left right bottom top} strip [list \
        [list $bx1 $y1 $x1 $y2] [list $x2 $y1 $bx2 $y2] \
        [list $x1 $by1 $x2 $y1] [list $x1 $y2 $x2 $by2]] {
        lassign $strip sx1 sy1 sx2 sy2
        if {$sx1 >= $sx2 || $sy1 >= $sy2 || [extent $layer {*}$strip] eq ""} {
            return $side
        }
    }
    fail $command "$cell's port $portname is walled in by other $layer shapes on every side, so no strap can reach the ring"
}

# A strap on the port's layer from the port out to the ring's metal1
proc dum::strap {port side drawn} {
    variable grid
    variable rule
    lassign $port portname layer box
    lassign $box x1 y1 x2 y2
    set half [expr {$rule(via1) / 2}]
    set middlex [expr {(($x1 + $x2) / (2 * $grid)) * $grid}]
    set middley [expr {(($y1 + $y2) / (2 * $grid)) * $grid}]
    switch -- $side {
        left {
            set x [dict get $drawn left]
            set y $middley
            rect $layer [expr {$x - $half}] $y1 $x2 $y2
        }
        right {
            set x [dict get $drawn right]
            set y $middley
            rect $layer $x1 $y1 [expr {$x + $half}] $y2
        }
        bottom {
            set x $middlex
            set y [dict get $drawn bottom]
            rect $layer $x1 [expr {$y - $half}] $x2 $y2
        }
        top {
            set x $middlex
            set y [dict get $drawn top]
            rect $layer $x1 $y1 $x2 [expr {$y + $half}]
        }
    }
    if {$layer eq "metal2"} {
        via1 $x $y
    }
}

# The placement record, in the arrays' format with no slots
proc dum::guardrecordtext {record} {
    set guard [dict get $record guard]
    set ports [lmap name [dict get $record ports] {json::write string $name}]
    return "[json::write object \
        cell [json::write string [dict get $record cell]] \
        primitive [json::write string guard] \
        wrapped [json::write string [dict get $record wrapped]] \
        slots [json::write array] \
        ports [json::write array {*}$ports] \
        guard [json::write object \
            kind [json::write string [dict get $guard kind]] \
            tie [json::write string [dict get $guard tie]] \
            outer_nm [json::write array {*}[dict get $guard outer]] \
            inner_nm [json::write array {*}[dict get $guard inner]]]]\n"
}
