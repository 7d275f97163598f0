# checkpat: the layout, its extraction and the cell a guard cell wraps

# layout

proc checkpat::loadlayout {dir cell} {
    set path [file join $dir $cell.mag]
    if {![file isfile $path]} {
        fail layout "$path is missing"
    }
    set channel [open $path]
    set first [gets $channel]
    close $channel
    if {$first ne "magic"} {
        fail layout "$path is not a Magic layout"
    }
    # checkpat never writes the cell; with locking on, a cell open in another
    # Magic would load read-only and without its name
    locking disable
    load [file normalize [file join $dir $cell]] -silent
    if {[cellname list self] ne $cell} {
        fail layout "Magic did not load $path"
    }
    snap internal
}

# Instances of the top cell with their bounding boxes and kit parameters
proc checkpat::instances {cell} {
    load $cell -silent
    set found {}
    set defs {}
    foreach instance [cellname list childinst] {
        select clear
        select cell $instance
        set def [instance list celldef $instance]
        dict set found $instance [dict create def $def bbox [box values]]
        dict set defs $def {}
    }
    select clear
    foreach def [dict keys $defs] {
        load $def -silent
        set generator ""
        set parameters ""
        catch {set generator [property gencell]}
        catch {set parameters [property parameters]}
        dict set defs $def [list $generator $parameters]
    }
    load $cell -silent
    dict for {instance unit} $found {
        lassign [dict get $defs [dict get $unit def]] generator parameters
        dict set found $instance generator $generator
        dict set found $instance parameters $parameters
    }
    return $found
}

# Magic's layer for the channel of a kit device (nfet_01v8_lvt -> nfetlvt),
# or for the body of a poly resistor
proc checkpat::channellayer {device} {
    if {[string match res_xhigh_po_* $device]} {
        return xpolyres
    }
    if {[string match res_high_po_* $device]} {
        return ppolyres
    }
    return [string map {_01v8 {} _ {}} $device]
}

proc checkpat::isresistor {device} {
    variable resistors
    return [expr {$device in $resistors}]
}

proc checkpat::channel {layer bbox} {
    box values {*}$bbox
    select clear
    select area $layer
    set layers [lindex [what -list] 0]
    set found [select bbox]
    select clear
    if {[llength $layers] == 0 || [llength $found] != 4} {
        return {}
    }
    return $found
}

# extraction of a flattened copy, in the scratch folder

proc checkpat::extractflat {cell scratch} {
    set flat ${cell}_checkpat
    flatten $flat
    load $flat -silent
    set here [pwd]
    cd $scratch
    try {
        extract no all
        extract all
        save $flat
    } finally {
        cd $here
    }
    foreach suffix {.ext .mag} {
        if {![file isfile [file join $scratch $flat$suffix]]} {
            fail extraction "Magic wrote no [file join $scratch $flat$suffix]"
        }
    }
    return $flat
}

proc checkpat::unquote {word} {
    if {[string index $word 0] eq "\"" && [string index $word end] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

proc checkpat::readext {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set ports {}
    set equivalent {}
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        switch -- [lindex $words 0] {
            port {
                lappend ports [unquote [lindex $words 1]]
            }
            equiv {
                lappend equivalent [list [unquote [lindex $words 1]] [unquote [lindex $words 2]]]
            }
            fet {
                lappend devices [dict create class fet model [lindex $words 1] \
                    x [lindex $words 2] y [lindex $words 3]]
            }
            device {
                lassign $words - class model x y
                if {![isinteger $x] || ![isinteger $y]} {
                    fail extraction "$path line $number has no device location"
                }
                set device [dict create class $class model $model x $x y $y]
                if {$class in {msubckt rsubckt}} {
                    set rest [lrange $words 7 end]
                    set parameters {}
                    while {[regexp {^([A-Za-z_]\w*)=(\S+)$} [lindex $rest 0] -> key value]} {
                        dict set parameters $key $value
                        set rest [lrange $rest 1 end]
                    }
                    # substrate, gate (a resistor's body) with its length and
                    # attributes, then terminals in threes
                    set terminals [lrange $rest 4 end]
                    set readable [expr {[llength $rest] >= 4 && [llength $terminals] % 3 == 0}]
                    foreach key [expr {$class eq "msubckt" ? {l w} : {l}}] {
                        if {![dict exists $parameters $key]} {
                            set readable 0
                        }
                    }
                    if {!$readable} {
                        fail extraction "$path line $number is a device line checkpat cannot read"
                    }
                    dict set device parameters $parameters
                    dict set device body [unquote [lindex $rest 0]]
                    dict set device gate [unquote [lindex $rest 1]]
                    dict set device diffusions [lmap {name length attributes} $terminals {unquote $name}]
                }
                lappend devices $device
            }
        }
    }
    return [dict create ports $ports equivalent $equivalent devices $devices]
}

# Each extracted device inside exactly one unit's channel or body, of the
# record's model
proc checkpat::owners {units extraction class model} {
    variable grid
    set owner {}
    foreach device [dict get $extraction devices] {
        set x [dict get $device x]
        set y [dict get $device y]
        set inside {}
        dict for {instance unit} $units {
            lassign [dict get $unit channel] x1 y1 x2 y2
            if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
                lappend inside $instance
            }
        }
        if {[llength $inside] == 0} {
            fail groups [format "the layout has a %s at x %d nm, y %d nm that is in no recorded unit" \
                [dict get $device model] [expr {$x * $grid}] [expr {$y * $grid}]]
        }
        set instance [lindex $inside 0]
        if {[dict exists $owner $instance]} {
            fail groups "$instance holds more than one extracted device"
        }
        dict set owner $instance $device
    }
    dict for {instance unit} $units {
        if {![dict exists $owner $instance]} {
            fail groups "$instance has no extracted device"
        }
        set device [dict get $owner $instance]
        if {[dict get $device class] ne $class || [dict get $device model] ne $model} {
            fail groups "$instance extracts as a [dict get $device class] [dict get $device model], not a $model"
        }
    }
    return $owner
}

proc checkpat::checkports {extraction needed} {
    set ports [dict get $extraction ports]
    foreach pair [dict get $extraction equivalent] {
        lassign $pair first second
        if {$first in $ports && $second in $ports} {
            fail groups "ports $first and $second are one node in the layout"
        }
    }
    foreach port $needed {
        if {$port ni $ports} {
            fail groups "the layout has no port $port"
        }
    }
    return $ports
}

# The wrapped cell of a guard cell: its file, its one instance and nothing
# else, moved but never turned or mirrored
proc checkpat::provewrapped {dir cell record} {
    variable grid
    set wrapped [dict get $record wrapped]
    # Magic places a missing cell as an empty one
    if {![file isfile [file join $dir $wrapped.mag]]} {
        fail wrapped "[file join $dir $wrapped.mag] is missing"
    }
    set found [instances $cell]
    set inside [dict keys [dict filter $found script {instance unit} {
        expr {[dict get $unit def] eq $wrapped}
    }]]
    if {[llength $inside] != 1} {
        fail wrapped "the layout holds [counted [llength $inside] instance] of $wrapped, not one"
    }
    if {[dict size $found] != 1} {
        fail wrapped "the layout holds [dict size $found] instances, not $wrapped alone"
    }
    set instance [lindex $inside 0]
    set bbox [dict get $found $instance bbox]
    set offset [placement [file join $dir $cell.mag] $wrapped $instance]
    set nm [lmap value $offset {expr {$value * $grid}}]
    pass wrapped "$wrapped as $instance, spanning [join [lmap value $bbox {expr {$value * $grid}}] { }] nm, moved by [join $nm { }] nm"
    return [dict create cell $wrapped instance $instance bbox $bbox offset $offset]
}

# The translation of an instance, in internal units, from its use in the
# saved layout
proc checkpat::placement {path wrapped instance} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines "^use\\s+[string map {. \\.} $wrapped]\\s+[string map {. \\.} $instance](\\s|\$)"]
    if {$start < 0} {
        fail wrapped "$path has no use of $wrapped as $instance"
    }
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            if {$a != 1 || $b != 0 || $d != 0 || $e != 1} {
                fail wrapped "$instance is turned or mirrored (transform $a $b $c $d $e $f), checkpat proves a wrapped cell that is only moved"
            }
            return [list $c $f]
        }
        if {[regexp {^(use|<<) } $line]} {
            break
        }
    }
    fail wrapped "$path gives no transform for $instance"
}

# The wrapped cell's units, with their boxes in the guard cell
proc checkpat::wrappedunits {cell wrappedat} {
    set found [instances [dict get $wrappedat cell]]
    load $cell -silent
    if {[dict size $found] == 0} {
        fail units "[dict get $wrappedat cell] has no unit instances"
    }
    lassign [dict get $wrappedat offset] offsetx offsety
    dict for {instance unit} $found {
        lassign [dict get $unit bbox] x1 y1 x2 y2
        dict set found $instance bbox [list [expr {$x1 + $offsetx}] [expr {$y1 + $offsety}] \
            [expr {$x2 + $offsetx}] [expr {$y2 + $offsety}]]
    }
    return $found
}
