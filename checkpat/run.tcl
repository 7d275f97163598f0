# checkpat: every proof of one cell

# Every proof that its inputs allow, for an array or for the array inside a
# guard cell. The a-prefixed variables describe the array.
proc checkpat::run {options} {
    variable grid
    dict with options {}
    say "cell $cell from $dir, expectation $expect"
    set expectfile [file join $expect $cell.tcl]
    prove record {} {set record [readrecord [file join $dir $cell.place.json] $cell]}
    prove expectation {} {set stated [readexpect $expectfile]}
    prove layout {} {
        loadlayout $dir $cell
        set loaded 1
    }

    # the record decides what the cell is, the expectation where the record failed
    if {[info exists record]} {
        set guarded [dict exists $record wrapped]
    } else {
        set guarded [expr {[info exists stated] && [dict exists $stated wraps]}]
    }

    if {$guarded} {
        if {[info exists stated] && [dict exists $stated ring]} {
            lassign [dict get $stated ring] kind tie
        }
        prove record {record stated} {matchguard $record $stated $expectfile $cell}
        prove wrapped {record loaded} {set wrappedat [provewrapped $dir $cell $record]}
        prove record {record} {
            set wrapped [dict get $record wrapped]
            set read [readrecord [file join $dir $wrapped.place.json] $wrapped]
            if {[dict exists $read wrapped]} {
                fail record "$wrapped is a guard cell itself, and checkpat proves one array inside a guard cell"
            }
            set arecord $read
        }
        prove expectation {record} {
            set wrapped [dict get $record wrapped]
            set path [file join $expect $wrapped.tcl]
            set read [readexpect $path]
            if {[dict exists $read wraps]} {
                fail expectation "$path states a wrapped cell, but $wrapped is the array inside $cell"
            }
            if {[dict exists $read ring] && [info exists kind] && [dict get $read ring] ne [list $kind $tie]} {
                fail expectation "$path asks for [join [dict get $read ring] { on }], but $cell is a $kind ring on $tie"
            }
            set astated $read
            set aexpectfile $path
        }
        prove units {wrappedat} {
            set found [wrappedunits $cell $wrappedat]
            set offset [lmap value [dict get $wrappedat offset] {expr {$value * $grid}}]
        }
    } else {
        if {[info exists record]} {
            set arecord $record
        }
        prove expectation {stated} {
            if {[dict exists $stated wraps]} {
                fail expectation "$expectfile states a wrapped cell, but $cell is an array"
            }
            set astated $stated
            set aexpectfile $expectfile
        }
        # house rules where the expectation is silent
        if {[info exists astated] && [dict exists $astated ring]} {
            lassign [dict get $astated ring] kind tie
        } elseif {[info exists astated] && [info exists arecord]} {
            set device [dict get $arecord device]
            set kind [expr {[string match p* $device] && ![isresistor $device] ? "nwell" : "pwell"}]
            set tie B
            say "$expectfile states no ring, the house rule asks for $kind on $tie"
        }
        prove units {loaded} {
            set found [instances $cell]
            if {[dict size $found] == 0} {
                fail units "the layout has no unit instances"
            }
            set offset {0 0}
        }
    }
    prove expectation {arecord astated} {checkdummyrows $arecord $astated $aexpectfile}

    set scratch [file join build checkpat $cell]
    prove extraction {loaded} {
        file delete -force $scratch
        file mkdir $scratch
        load $cell -silent
        set flat [extractflat $cell $scratch]
        set extraction [readext [file join $scratch $flat.ext]]
        set flatpath [file join $scratch $flat.mag]
    }
    prove units {arecord found flatpath} {set units [proveunits $arecord $found $dir $offset]}

    # units keep their groups in assigned, so a wrong count still leaves them
    # for the proofs that follow
    set names {}
    if {[info exists arecord] && [dict exists $arecord names]} {
        set names [dict get $arecord names]
    }
    prove groups {arecord units extraction tie} {
        set model sky130_fd_pr__[dict get $arecord device]
        if {[isresistor [dict get $arecord device]]} {
            set owner [owners $units $extraction rsubckt $model]
            set ports [checkports $extraction [list $tie]]
            lassign [proveresgroups $units $owner $ports $tie] assigned groups
            set origin "the ports each string reaches"
            set describe checkpat::resistorports
        } else {
            # the shared source is a port unless every group has its own
            set needed [list $tie]
            set split [expr {[dict exists $arecord sources] ? [dict get $arecord sources] : {}}]
            if {[llength $split] < [dict size [dict get $arecord groups]]} {
                set needed [list $checkpat::source $tie]
            }
            set owner [owners $units $extraction msubckt $model]
            set ports [checkports $extraction $needed]
            lassign [provegroups $arecord $units $owner $ports $tie] assigned groups
            set origin "the extracted drains"
            set describe [list checkpat::drainport $names]
        }
    }
    prove groups {astated assigned groups} {countgroups $astated $assigned $groups $describe $origin $names}
    prove centroids {assigned groups} {provecentroids $assigned $groups $names}

    # bodies are checked where the extracted devices came through
    set bodies [expr {[info exists owner] ? $owner : ""}]
    if {$guarded} {
        prove ring {flatpath kind tie wrappedat extraction} {
            proveguardring $flatpath $kind $tie $wrappedat $extraction \
                [expr {[info exists units] ? $units : ""}] $bodies
        }
    } else {
        prove ring {flatpath kind tie units} {provering $flatpath $kind $tie $units $bodies}
    }

    prove dummies {assigned astated arecord tie} {
        set ends [expr {[dict exists $astated dummies] ? [dict get $astated dummies] : 1}]
        set terminals [expr {[isresistor [dict get $arecord device]] ? "both ends and substrate" : "gate, diffusions and body"}]
        provedummies $assigned $ends $tie $terminals
    }
    prove rows {assigned astated} {proverows $assigned $astated}
    prove record {arecord assigned groups} {compareslots $arecord $assigned $groups $names}
    if {$guarded} {
        prove record {record flatpath wrappedat} {compareguardring $record $flatpath $wrappedat}
    } else {
        prove record {arecord flatpath kind tie units} {comparering $arecord $kind $tie $flatpath $units}
    }
}
