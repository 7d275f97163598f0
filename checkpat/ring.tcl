# checkpat proof 3a: the ring

# Proof 3a: a closed tap loop around all units, on the tie

proc checkpat::readtaps {path kind} {
    variable taps
    set types [dict get $taps $kind]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in $types && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend found [list $x1 $y1 $x2 $y2 $layer]
        }
    }
    return $found
}

# bounding box of two boxes, either of which may be empty
proc checkpat::merge {first second} {
    if {$first eq ""} {
        return [lrange $second 0 3]
    }
    if {$second eq ""} {
        return $first
    }
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# Flood the outside of the tap rectangles on a compressed grid. Diagonal
# steps are allowed, so two rectangles that only touch at a corner leak.
# Enclosed maps names to boxes that the tap must enclose. Returns the names
# the outside reaches, the rectangles it touches, and the bounding box of
# the space the tap encloses (empty when it encloses none).
proc checkpat::flood {rectangles enclosed} {
    set xs {}
    set ys {}
    foreach box [concat $rectangles [dict values $enclosed]] {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set xat($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set yat($y) $index
        incr index
    }

    set index 0
    foreach box $rectangles {
        lassign $box x1 y1 x2 y2
        for {set i $xat($x1)} {$i < $xat($x2)} {incr i} {
            for {set j $yat($y1)} {$j < $yat($y2)} {incr j} {
                set blocked($i,$j) $index
            }
        }
        incr index
    }

    set outside(0,0) 1
    set queue {{0 0}}
    set touched {}
    while {[llength $queue] > 0} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows || [info exists outside($ni,$nj)]} {
                    continue
                }
                if {[info exists blocked($ni,$nj)]} {
                    if {$di == 0 || $dj == 0} {
                        dict set touched $blocked($ni,$nj) 1
                    }
                    continue
                }
                set outside($ni,$nj) 1
                lappend next [list $ni $nj]
            }
        }
        set queue $next
    }

    set reached {}
    dict for {name box} $enclosed {
        lassign $box x1 y1 x2 y2
        set hit 0
        for {set i $xat($x1)} {$i < $xat($x2) && !$hit} {incr i} {
            for {set j $yat($y1)} {$j < $yat($y2)} {incr j} {
                if {[info exists outside($i,$j)]} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend reached $name
        }
    }

    # the enclosed space is every free grid cell the outside never reached
    set inside {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[info exists outside($i,$j)] || [info exists blocked($i,$j)]} {
                continue
            }
            set inside [merge $inside [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]]
        }
    }
    set outer [lmap index [lsort -integer [dict keys $touched]] {lindex $rectangles $index}]
    return [list $reached $outer $inside]
}

proc checkpat::nodeat {layer x y} {
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select clear
    select area $layer
    set node ""
    if {[llength [lindex [what -list] 0]] > 0} {
        set node [getnode]
    }
    select clear
    return $node
}

# The rectangles read from the saved file must be the layout's own, which
# also catches a file saved at another scale
proc checkpat::sametaps {flatpath kind rectangles} {
    variable taps
    variable tapnames
    select top cell
    set found [channel [join [dict get $taps $kind] ,] [box values]]
    set xs {}
    set ys {}
    foreach box $rectangles {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set read [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {$found ne $read} {
        fail ring "the [dict get $tapnames $kind] read from $flatpath spans $read but Magic has it on $found"
    }
}

# The tap that faces the outside must be on the tie alone
proc checkpat::ringtie {outer name tie} {
    set nodes {}
    foreach box $outer {
        lassign $box x1 y1 x2 y2 layer
        dict set nodes [nodeat $layer $x1 $y1] 1
    }
    set nodes [dict keys $nodes]
    if {$nodes ne [list $tie]} {
        fail ring "the $name ring is on [join $nodes { and }], not on $tie"
    }
}

proc checkpat::channels {units} {
    return [dict map {instance unit} $units {dict get $unit channel}]
}

# every unit's body on the tie, where the extracted devices came through
proc checkpat::bodiesontie {units owner tie} {
    if {$owner eq ""} {
        return ", bodies not read because the extracted devices did not come through"
    }
    dict for {instance unit} $units {
        set body [dict get $owner $instance body]
        if {$body ne $tie} {
            fail ring "$instance has its body on $body, not on $tie"
        }
    }
    return ", with every body on $tie"
}

proc checkpat::provering {flatpath kind tie units owner} {
    variable tapnames
    set name [dict get $tapnames $kind]
    set rectangles [readtaps $flatpath $kind]
    if {[llength $rectangles] == 0} {
        fail ring "the layout has no $name, so no $kind ring"
    }
    sametaps $flatpath $kind $rectangles

    lassign [flood $rectangles [channels $units]] reached outer
    if {[llength $reached] > 0} {
        fail ring "no closed $name loop around the units, the outside reaches [lindex $reached 0]"
    }
    ringtie $outer $name $tie
    set bodies [bodiesontie $units $owner $tie]
    pass ring "a closed $name loop around all [dict size $units] units, on $tie$bodies"
}

# only taps clear of the wrapped cell can be the guard ring
proc checkpat::guardtaps {flatpath kind bbox} {
    set all [readtaps $flatpath $kind]
    if {[llength $all] > 0} {
        sametaps $flatpath $kind $all
    }
    lassign $bbox wx1 wy1 wx2 wy2
    set rectangles {}
    foreach box $all {
        lassign $box x1 y1 x2 y2
        if {$x2 <= $wx1 || $x1 >= $wx2 || $y2 <= $wy1 || $y1 >= $wy2} {
            lappend rectangles $box
        }
    }
    return $rectangles
}

proc checkpat::proveguardring {flatpath kind tie wrappedat extraction units owner} {
    variable tapnames
    set name [dict get $tapnames $kind]
    set wrapped [dict get $wrappedat cell]
    if {$tie ni [dict get $extraction ports]} {
        fail ring "the layout has no port $tie"
    }
    set rectangles [guardtaps $flatpath $kind [dict get $wrappedat bbox]]
    if {[llength $rectangles] == 0} {
        fail ring "the layout has no $name outside $wrapped, so no $kind ring around it"
    }
    lassign [flood $rectangles [dict create $wrapped [dict get $wrappedat bbox]]] reached outer
    if {[llength $reached] > 0} {
        fail ring "no closed $name loop around $wrapped, the outside reaches it"
    }
    ringtie $outer $name $tie
    set bodies ", bodies not read because the units did not come through"
    if {$units ne ""} {
        set bodies [bodiesontie $units $owner $tie]
    }
    pass ring "a closed $name loop around the whole of $wrapped, on $tie$bodies"
}

# The ring's outer and inner edges in nm. The outer edge bounds the tap
# that faces the outside, the inner edge the space the tap encloses.
proc checkpat::ringedges {rectangles enclosed} {
    variable grid
    lassign [flood $rectangles $enclosed] reached outer inside
    set box {}
    foreach rectangle $outer {
        set box [merge $box $rectangle]
    }
    return [list [lmap value $box {expr {$value * $grid}}] [lmap value $inside {expr {$value * $grid}}]]
}

proc checkpat::compareedges {guard rectangles enclosed} {
    variable tapnames
    set kind [dict get $guard kind]
    if {[llength $rectangles] == 0} {
        fail record "the record gives a $kind ring, but the layout has no [dict get $tapnames $kind] to compare its edges with"
    }
    lassign [ringedges $rectangles $enclosed] outer inner
    foreach side {outer inner} {
        set drawn [expr {[set $side] eq "" ? "nothing" : "[set $side] nm"}]
        if {[set $side] ne [dict get $guard ${side}_nm]} {
            fail record "the ring's $side edge spans $drawn in the layout, the record says [dict get $guard ${side}_nm]"
        }
    }
}

# An array's record names the ring that the expectation asks for, with the
# edges of the tap in the layout
proc checkpat::comparering {record kind tie flatpath units} {
    set guard [dict get $record guard]
    set said [dict get $guard kind]
    if {$said ne "none"} {
        append said " on [dict get $guard tie]"
    }
    if {$said ne "$kind on $tie"} {
        fail record "the record says the ring is $said, the expectation asks for $kind on $tie"
    }
    compareedges $guard [readtaps $flatpath $kind] [channels $units]
    pass record "the record's ring agrees with the layout: $said, outer edge [dict get $guard outer_nm] nm, inner edge [dict get $guard inner_nm] nm"
}

proc checkpat::compareguardring {record flatpath wrappedat} {
    set guard [dict get $record guard]
    set rectangles [guardtaps $flatpath [dict get $guard kind] [dict get $wrappedat bbox]]
    compareedges $guard $rectangles [dict create [dict get $wrappedat cell] [dict get $wrappedat bbox]]
    pass record "the record's ring agrees with the layout: outer edge [dict get $guard outer_nm] nm, inner edge [dict get $guard inner_nm] nm"
}
