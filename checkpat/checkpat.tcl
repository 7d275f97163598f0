# checkpat: proves a primitive cell's centroids, dummies and guard ring from its layout.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       checkpat/checkpat.tcl CELL [-dir build/dumal] [-expect tests/cases/expect]

package require Tcl 8.6
package require json

namespace eval checkpat {
    # Magic internal units are 5 nm with the sky130A tech's magscale 1 2
    variable grid 5
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable resistors {}
    foreach kind {res_xhigh_po res_high_po} {
        foreach width {0p35 0p69 1p41 2p85 5p73} {
            lappend resistors ${kind}_$width
        }
    }
    unset kind width
    variable taps {nwell {nsubdiff nsubdiffcont} pwell {psubdiff psubdiffcont}}
    variable tapnames {nwell n-tap pwell p-tap}
    # the port names every primitive uses for the common source and gate
    variable source S
    variable gate G
}

proc checkpat::say {text} {
    puts "checkpat: $text"
}

proc checkpat::fail {proof text} {
    return -code error -errorcode CHECKPAT "$proof: $text"
}

proc checkpat::pass {proof text} {
    say "ok $proof: $text"
}

# nm from a doubled nm value, with the half shown when there is one
proc checkpat::half {doubled} {
    return [ratio $doubled 2]
}

proc checkpat::ratio {numerator denominator} {
    if {$numerator % $denominator == 0} {
        return [expr {$numerator / $denominator}]
    }
    set text [format %.3f [expr {double($numerator) / $denominator}]]
    return [string trimright [string trimright $text 0] .]
}

# "1 row", "2 rows"
proc checkpat::counted {count word {plural {}}} {
    if {$count == 1} {
        return "$count $word"
    }
    return "$count [expr {$plural eq {} ? "${word}s" : $plural}]"
}

proc checkpat::isname {text} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $text]
}

proc checkpat::isinteger {text {minimum {}}} {
    if {![string is entier -strict $text]} {
        return 0
    }
    return [expr {$minimum eq "" || $text >= $minimum}]
}

# arguments

proc checkpat::arguments {words} {
    set usage "checkpat.tcl CELL \[-dir DIR\] \[-expect DIR\]"
    if {[llength $words] == 0} {
        fail usage "no cell given, run as $usage"
    }
    set cell [lindex $words 0]
    if {![isname $cell]} {
        fail usage "\"$cell\" is not a cell name, run as $usage"
    }
    set options [dict create dir build/dumal expect tests/cases/expect]
    set rest [lrange $words 1 end]
    if {[llength $rest] % 2 != 0} {
        fail usage "options come in pairs, got \"$rest\", run as $usage"
    }
    foreach {key value} $rest {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $options $name]} {
            fail usage "unknown option \"$key\", run as $usage"
        }
        dict set options $name $value
    }
    return [dict merge [dict create cell $cell] $options]
}

proc checkpat::readtext {proof path} {
    if {![file isfile $path]} {
        fail $proof "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail $proof "$path is empty"
    }
    return $text
}

# record

proc checkpat::readrecord {path cell} {
    variable devices
    variable resistors
    set text [readtext record $path]
    # json2dict accepts trailing text after the object, so the end is checked apart
    if {[string index [string trim $text] end] ne "\}" || [catch {json::many-json2dict $text} values]} {
        set reason [expr {[info exists values] ? " ($values)" : ""}]
        fail record "$path is not one JSON object$reason"
    }
    set record [lindex $values 0]
    if {[llength $values] != 1 || [catch {dict size $record}]} {
        fail record "$path is not one JSON object"
    }
    if {[dict exists $record primitive] && [dict get $record primitive] eq "guard"} {
        return [readguardrecord $path $cell $record]
    }
    foreach key {cell device w_nm l_nm groups slots guard} {
        if {![dict exists $record $key]} {
            fail record "$path has no \"$key\""
        }
    }
    if {[dict get $record cell] ne $cell} {
        fail record "$path is the record of \"[dict get $record cell]\", not of $cell"
    }
    set device [dict get $record device]
    if {$device ni $devices && $device ni $resistors} {
        fail record "$path names the device \"$device\", checkpat knows [join [concat $devices $resistors] {, }]"
    }
    # resistor groups are names, transistor groups single letters
    set groupname {^[A-Z]$}
    set groupword "a letter"
    if {$device in $resistors} {
        set groupname {^[A-Za-z][A-Za-z0-9]*$}
        set groupword "a name"
    }
    foreach key {w_nm l_nm} {
        if {![isinteger [dict get $record $key] 1]} {
            fail record "$path has $key \"[dict get $record $key]\", not a positive integer"
        }
    }
    if {[catch {dict size [dict get $record groups]}]} {
        fail record "$path has groups \"[dict get $record groups]\", not an object"
    }

    set slots [dict get $record slots]
    if {[llength $slots] == 0} {
        fail record "$path has no slots"
    }
    set seen {}
    set index 0
    foreach slot $slots {
        if {[catch {dict size $slot}]} {
            fail record "$path slot $index is not an object"
        }
        foreach key {row column x_nm y_nm group instance} {
            if {![dict exists $slot $key]} {
                fail record "$path slot $index has no \"$key\""
            }
        }
        foreach key {row column} {
            if {![isinteger [dict get $slot $key] 0]} {
                fail record "$path slot $index has $key \"[dict get $slot $key]\", not a count"
            }
        }
        foreach key {x_nm y_nm} {
            if {![isinteger [dict get $slot $key]]} {
                fail record "$path slot $index has $key \"[dict get $slot $key]\", not an integer"
            }
        }
        set group [dict get $slot group]
        if {$group ne "dummy" && ![regexp $groupname $group]} {
            fail record "$path slot $index has group \"$group\", not $groupword or dummy"
        }
        set instance [dict get $slot instance]
        if {[dict exists $seen $instance]} {
            fail record "$path lists $instance twice"
        }
        set place [list [dict get $slot row] [dict get $slot column]]
        if {[dict exists $seen $place]} {
            fail record "$path has two slots at row [lindex $place 0], column [lindex $place 1]"
        }
        dict set seen $instance 1
        dict set seen $place 1
        incr index
    }

    set guard [dict get $record guard]
    if {[catch {dict get $guard kind} kind] || $kind ni {none nwell pwell}} {
        fail record "$path has a guard without a kind of none, nwell or pwell"
    }
    if {$kind ne "none" && (![dict exists $guard tie] || ![isname [dict get $guard tie]])} {
        fail record "$path has a $kind guard without a tie net"
    }
    return $record
}

# A guard cell's record names the cell it wraps and its ring
proc checkpat::readguardrecord {path cell record} {
    foreach key {cell wrapped ports guard} {
        if {![dict exists $record $key]} {
            fail record "$path has no \"$key\""
        }
    }
    if {[dict get $record cell] ne $cell} {
        fail record "$path is the record of \"[dict get $record cell]\", not of $cell"
    }
    if {![isname [dict get $record wrapped]]} {
        fail record "$path wraps \"[dict get $record wrapped]\", not a cell name"
    }
    set guard [dict get $record guard]
    if {[catch {dict get $guard kind} kind] || $kind ni {nwell pwell}} {
        fail record "$path has a guard without a kind of nwell or pwell"
    }
    if {![dict exists $guard tie] || ![isname [dict get $guard tie]]} {
        fail record "$path has a $kind guard without a tie net"
    }
    foreach key {outer_nm inner_nm} {
        if {![dict exists $guard $key] || [llength [dict get $guard $key]] != 4} {
            fail record "$path has a guard without its $key box"
        }
        foreach value [dict get $guard $key] {
            if {![isinteger $value]} {
                fail record "$path has a guard $key of \"[dict get $guard $key]\", not four integers"
            }
        }
    }
    return $record
}

# expectation: a few commands read in a safe interpreter

namespace eval checkpat::expect {
    variable stated {}
}

proc checkpat::expect::group {args} {
    variable stated
    if {[llength $args] != 2} {
        error "group takes a name and a unit count"
    }
    lassign $args name count
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
        error "group \"$name\" is not a name of letters and digits"
    }
    if {![checkpat::isinteger $count 1]} {
        error "group $name has \"$count\" units, not a positive count"
    }
    if {[dict exists $stated groups $name]} {
        error "group $name is stated twice"
    }
    dict set stated groups $name $count
}

# one count, stated once
proc checkpat::expect::count {key usage arguments {floor 0} {rule {}}} {
    variable stated
    if {[llength $arguments] != 1} {
        error "$key takes $usage"
    }
    set count [lindex $arguments 0]
    if {![checkpat::isinteger $count 0]} {
        error "$key \"$count\" is not a count"
    }
    if {$count < $floor} {
        error "$key $count is below $rule"
    }
    if {[dict exists $stated $key]} {
        error "$key is stated twice"
    }
    dict set stated $key $count
}

proc checkpat::expect::dummies {args} {
    count dummies "one count, the dummies at each row end" $args 1 "the house rule of one dummy at each row end"
}

proc checkpat::expect::dummyrows {args} {
    count dummyrows "one count, the dummy rows above and below" $args
}

proc checkpat::expect::wraps {args} {
    variable stated
    if {[llength $args] != 1 || ![checkpat::isname [lindex $args 0]]} {
        error "wraps takes the name of the wrapped cell"
    }
    if {[dict exists $stated wraps]} {
        error "wraps is stated twice"
    }
    dict set stated wraps [lindex $args 0]
}

proc checkpat::expect::ring {args} {
    variable stated
    if {[llength $args] != 2} {
        error "ring takes a kind (nwell or pwell) and a tie net"
    }
    lassign $args kind tie
    if {$kind eq "none"} {
        error "ring none breaks the house rule of a ring around every array"
    }
    if {$kind ni {nwell pwell}} {
        error "ring kind \"$kind\" is not nwell or pwell"
    }
    if {![checkpat::isname $tie]} {
        error "ring tie \"$tie\" is not a net name"
    }
    if {[dict exists $stated ring]} {
        error "ring is stated twice"
    }
    dict set stated ring [list $kind $tie]
}

proc checkpat::readexpect {path} {
    set text [readtext expectation $path]
    set safe [interp create -safe]
    foreach command [$safe eval {info commands}] {
        $safe hide $command
    }
    foreach command {group dummies dummyrows ring wraps} {
        $safe alias $command checkpat::expect::$command
    }
    set expect::stated [dict create groups {}]

    # one command at a time, so that an error can name its line
    set command ""
    set line 1
    set start 1
    try {
        foreach text [split $text \n] {
            append command $text \n
            if {[info complete $command]} {
                if {[catch {$safe eval $command} message]} {
                    fail expectation "$path line $start: $message"
                }
                set command ""
                set start [expr {$line + 1}]
            }
            incr line
        }
        if {[string trim $command] ne ""} {
            fail expectation "$path line $start: the command does not end (an open brace or quote)"
        }
    } finally {
        interp delete $safe
    }
    set stated $expect::stated
    if {[dict exists $stated wraps]} {
        if {[dict size [dict get $stated groups]] > 0 || [dict exists $stated dummies] || [dict exists $stated dummyrows]} {
            fail expectation "$path states a wrapped cell and also groups or dummies, which belong to the wrapped cell's own file"
        }
        if {![dict exists $stated ring]} {
            fail expectation "$path states a wrapped cell but no ring"
        }
    } elseif {[dict size [dict get $stated groups]] == 0} {
        fail expectation "$path states no groups"
    }
    return $stated
}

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

# Proof 1: every slot is a unit of the recorded device at its recorded place
proc checkpat::proveunits {record found dir} {
    variable grid
    set device [dict get $record device]
    set wnm [dict get $record w_nm]
    set lnm [dict get $record l_nm]
    set layer [channellayer $device]
    set resistor [isresistor $device]

    set slots {}
    foreach slot [dict get $record slots] {
        set instance [dict get $slot instance]
        if {![dict exists $found $instance]} {
            fail units "the record's $instance is not in the layout"
        }
        dict set slots $instance $slot
    }
    foreach instance [dict keys $found] {
        if {![dict exists $slots $instance]} {
            fail units "the layout's $instance (cell [dict get $found $instance def]) is not in the record"
        }
    }

    set units {}
    dict for {instance slot} $slots {
        set unit [dict get $found $instance]
        set generator [dict get $unit generator]
        if {$generator eq "" && ![file isfile [file join $dir [dict get $unit def].mag]]} {
            fail units "$instance is a [dict get $unit def], which has no file beside the layout"
        }
        if {![regexp {^sky130_fd_pr__(\S+)$} $generator -> kind]} {
            fail units "$instance (cell [dict get $unit def]) is no kit device cell, it has no gencell property"
        }
        set parameters [dict get $unit parameters]
        set count [expr {$resistor ? "nx" : "nf"}]
        if {[catch {
            set w [expr {round([dict get $parameters w] * 1000)}]
            set l [expr {round([dict get $parameters l] * 1000)}]
            set fingers [dict get $parameters $count]
        }]} {
            fail units "$instance (cell [dict get $unit def]) has no w, l and $count parameters"
        }
        if {$kind ne $device || $w != $wnm || $l != $lnm || $fingers != 1} {
            fail units "$instance is a $kind w $w nm l $l nm $count $fingers, the record names $device w $wnm nm l $lnm nm $count 1"
        }
        set box [channel $layer [dict get $unit bbox]]
        if {$box eq ""} {
            fail units "$instance has no $layer [expr {$resistor ? "body" : "channel"}]"
        }
        lassign $box x1 y1 x2 y2
        set size [list [expr {($x2 - $x1) * $grid}] [expr {($y2 - $y1) * $grid}]]
        if {$resistor} {
            # the generator draws the body a little shorter than l, between its contacts
            lassign [lsort -integer $size] short long
            if {$short != $wnm || $long > $lnm || $long < $lnm / 2} {
                fail units "$instance has a body of [join $size { by }] nm, not $wnm nm wide and up to $lnm nm long"
            }
        } elseif {$size ne [list $lnm $wnm] && $size ne [list $wnm $lnm]} {
            fail units "$instance has a channel of [join $size { by }] nm, not $lnm by $wnm nm"
        }
        # doubled nm, exact; the record rounds down to the grid
        set doublex [expr {($x1 + $x2) * $grid}]
        set doubley [expr {($y1 + $y2) * $grid}]
        set roundx [expr {(($x1 + $x2) / 2) * $grid}]
        set roundy [expr {(($y1 + $y2) / 2) * $grid}]
        if {$roundx != [dict get $slot x_nm] || $roundy != [dict get $slot y_nm]} {
            fail units [format "%s has its channel centre at x %s nm, y %s nm, which the record would give as %d, %d, but it says %d, %d" \
                $instance [half $doublex] [half $doubley] $roundx $roundy [dict get $slot x_nm] [dict get $slot y_nm]]
        }
        dict set units $instance [dict create row [dict get $slot row] column [dict get $slot column] \
            channel $box doublex $doublex doubley $doubley recorded [dict get $slot group]]
    }

    # rows run left to right in column order, and upwards in row order
    set rows [rowsof $units]
    set previous {}
    foreach row [lsort -integer [dict keys $rows]] {
        set members [dict get $rows $row]
        set lastx {}
        set low {}
        set high {}
        foreach instance $members {
            set x [dict get $units $instance doublex]
            set y [dict get $units $instance doubley]
            if {$lastx ne "" && $x <= $lastx} {
                fail units "row $row of the record is not in left-to-right order at $instance"
            }
            set lastx $x
            set low [expr {$low eq "" ? $y : min($low, $y)}]
            set high [expr {$high eq "" ? $y : max($high, $y)}]
        }
        if {$previous ne "" && $low <= $previous} {
            fail units "row $row of the record is not above the row below it"
        }
        set previous $high
    }
    pass units "[counted [dict size $units] unit] of $device w $wnm nm l $lnm nm in [counted [dict size $rows] row], each at its recorded place"
    return $units
}

# row -> instances in column order
proc checkpat::rowsof {units} {
    set rows {}
    dict for {instance unit} $units {
        dict lappend rows [dict get $unit row] [list [dict get $unit column] $instance]
    }
    dict for {row members} $rows {
        dict set rows $row [lmap member [lsort -integer -index 0 $members] {lindex $member 1}]
    }
    return $rows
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

# Proof 2: groups from the extracted drains, then their centroids
proc checkpat::provegroups {record expect units extraction tie} {
    variable grid
    variable source
    variable gate
    set ports [checkports $extraction [list $source $tie]]
    set owner [owners $units $extraction msubckt sky130_fd_pr__[dict get $record device]]

    set groups {}
    dict for {instance unit} $units {
        set device [dict get $owner $instance]
        set parameters [dict get $device parameters]
        set w [expr {[dict get $parameters w] * $grid}]
        set l [expr {[dict get $parameters l] * $grid}]
        if {$w != [dict get $record w_nm] || $l != [dict get $record l_nm]} {
            fail groups "$instance extracts as w $w nm l $l nm, the record says w [dict get $record w_nm] nm l [dict get $record l_nm] nm"
        }
        set gatenode [dict get $device gate]
        set diffusions [dict get $device diffusions]
        dict set units $instance body [dict get $device body]

        set tied [expr {$gatenode eq $tie}]
        foreach node $diffusions {
            if {$node ne $tie} {
                set tied 0
            }
        }
        if {$tied} {
            dict set units $instance group dummy
            continue
        }
        set drains [lsearch -all -inline -not -exact $diffusions $source]
        if {[llength $diffusions] != 2 || [llength $drains] != 1 \
                || ![regexp {^D([A-Z])$} [lindex $drains 0] -> group] || [lindex $drains 0] ni $ports} {
            fail groups "$instance has its gate on $gatenode and its diffusions on [join $diffusions { and }], so it is neither a dummy tied to $tie nor a unit between $source and a drain port"
        }
        if {$gatenode ne $gate && $gatenode ne "$gate$group"} {
            fail groups "$instance drains to D$group but its gate is on $gatenode, not on $gate or $gate$group"
        }
        dict set units $instance group $group
        dict lappend groups $group $instance
    }

    set counts [comparecounts $expect $groups {port D%s}]
    set dummies [llength [lsearch -all -exact [lmap {instance unit} $units {dict get $unit group}] dummy]]
    pass groups "from the extracted drains, [join $counts {, }] and [counted $dummies dummy dummies], as expected"
    return [list $units $groups]
}

# counts against the expectation
proc checkpat::comparecounts {expect groups portformat} {
    set expected [dict get $expect groups]
    foreach group [lsort [dict keys $groups]] {
        if {![dict exists $expected $group]} {
            fail groups "the layout has group $group ([format $portformat $group]), which the expectation does not know"
        }
    }
    set counts {}
    foreach group [lsort [dict keys $expected]] {
        set count [expr {[dict exists $groups $group] ? [llength [dict get $groups $group]] : 0}]
        if {$count != [dict get $expected $group]} {
            fail groups "group $group has $count units in the layout, the expectation says [dict get $expected $group]"
        }
        lappend counts "$group $count"
    }
    return $counts
}

# Proof 2 for resistors: a unit belongs to the group whose ports its ends
# reach through the other units of its string
proc checkpat::proveresgroups {record expect units extraction tie} {
    set ports [checkports $extraction [list $tie]]
    set owner [owners $units $extraction rsubckt sky130_fd_pr__[dict get $record device]]

    # units on each node, dummies apart
    set ends {}
    set onnode {}
    dict for {instance unit} $units {
        set device [dict get $owner $instance]
        set terminals [dict get $device diffusions]
        if {[llength $terminals] != 2} {
            fail groups "$instance extracts with [llength $terminals] ends, not two"
        }
        dict set units $instance body [dict get $device body]
        if {[lindex $terminals 0] eq $tie && [lindex $terminals 1] eq $tie} {
            dict set units $instance group dummy
            continue
        }
        if {$tie in $terminals} {
            fail groups "$instance has one end on the tie $tie and the other on [lsearch -inline -not -exact $terminals $tie]"
        }
        dict set ends $instance $terminals
        foreach node $terminals {
            dict lappend onnode $node $instance
        }
    }

    set groups {}
    dict for {instance terminals} $ends {
        set reached {}
        set seen [dict create $instance 1]
        set queue $terminals
        while {[llength $queue] > 0} {
            set node [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {$node in $ports} {
                dict set reached $node 1
                continue
            }
            foreach other [dict get $onnode $node] {
                if {![dict exists $seen $other]} {
                    dict set seen $other 1
                    lappend queue {*}[dict get $ends $other]
                }
            }
        }
        set names {}
        foreach port [lsort [dict keys $reached]] {
            if {![regexp {^([A-Za-z][A-Za-z0-9]*)_(P|N|T[0-9]+)$} $port -> group]} {
                fail groups "$instance reaches the port $port, which names no group end or tap"
            }
            dict set names $group 1
        }
        if {[dict size $names] != 1} {
            set what [expr {[dict size $reached] == 0 ? "no port" : "the ports [join [lsort [dict keys $reached]] {, }]"}]
            fail groups "$instance reaches $what, so it is in no one group"
        }
        set group [lindex [dict keys $names] 0]
        dict set units $instance group $group
        dict lappend groups $group $instance
    }

    set counts [comparecounts $expect $groups {ports %s_*}]
    set dummies [llength [lsearch -all -exact [lmap {instance unit} $units {dict get $unit group}] dummy]]
    pass groups "from the ports each string reaches, [join $counts {, }] and [counted $dummies dummy dummies], as expected"
    return [list $units $groups]
}

# Group centroids coincide when every cross-multiplied sum agrees
proc checkpat::provecentroids {units groups} {
    set sums {}
    foreach group [lsort [dict keys $groups]] {
        set sumx 0
        set sumy 0
        foreach instance [dict get $groups $group] {
            incr sumx [dict get $units $instance doublex]
            incr sumy [dict get $units $instance doubley]
        }
        set count [llength [dict get $groups $group]]
        dict set sums $group [list $count $sumx $sumy]
        say [format "group %s: %d units, centroid x %s nm, y %s nm" $group $count \
            [ratio $sumx [expr {2 * $count}]] [ratio $sumy [expr {2 * $count}]]]
    }
    lassign [dict get $sums [lindex [dict keys $sums] 0]] count0 sumx0 sumy0
    set apart 0
    dict for {group sum} $sums {
        lassign $sum count sumx sumy
        if {$sumx * $count0 != $sumx0 * $count || $sumy * $count0 != $sumy0 * $count} {
            set apart 1
        }
    }
    set places [lmap {group sum} $sums {
        lassign $sum count sumx sumy
        format "%s at x %s, y %s" $group [ratio $sumx [expr {2 * $count}]] [ratio $sumy [expr {2 * $count}]]
    }]
    if {$apart} {
        fail centroids "the group centroids do not coincide: [join $places {, }] (nm)"
    }
    pass centroids [format "every group at x %s nm, y %s nm" \
        [ratio $sumx0 [expr {2 * $count0}]] [ratio $sumy0 [expr {2 * $count0}]]]
}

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

# Flood the outside of the tap rectangles on a compressed grid. Diagonal
# steps are allowed, so two rectangles that only touch at a corner leak.
# Returns the first unit the outside reaches and the rectangles it touches.
proc checkpat::flood {rectangles units} {
    set xs {}
    set ys {}
    foreach box [concat $rectangles [lmap {instance unit} $units {dict get $unit channel}]] {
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

    dict for {instance unit} $units {
        lassign [dict get $unit channel] x1 y1 x2 y2
        for {set i $xat($x1)} {$i < $xat($x2)} {incr i} {
            for {set j $yat($y1)} {$j < $yat($y2)} {incr j} {
                if {[info exists outside($i,$j)]} {
                    return [list $instance {}]
                }
            }
        }
    }
    return [list {} [lmap index [lsort -integer [dict keys $touched]] {lindex $rectangles $index}]]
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

proc checkpat::provering {flatpath kind tie units} {
    variable taps
    variable tapnames
    set name [dict get $tapnames $kind]
    set rectangles [readtaps $flatpath $kind]
    if {[llength $rectangles] == 0} {
        fail ring "the layout has no $name, so no $kind ring"
    }

    sametaps $flatpath $kind $rectangles

    lassign [flood $rectangles $units] reached outer
    if {$reached ne ""} {
        fail ring "no closed $name loop around the units, the outside reaches $reached"
    }
    ringtie $outer $name $tie
    dict for {instance unit} $units {
        if {[dict get $unit body] ne $tie} {
            fail ring "$instance has its body on [dict get $unit body], not on $tie"
        }
    }
    pass ring "a closed $name loop around all [dict size $units] units, on $tie, with every body on $tie"
}

# Proof 3b: dummies at every row end, and dummy rows above and below
proc checkpat::provedummies {units ends tie {terminals "gate, diffusions and body"}} {
    set rows [rowsof $units]
    set counts {}
    foreach row [lsort -integer [dict keys $rows]] {
        set groups [lmap instance [dict get $rows $row] {dict get $units $instance group}]
        set left [llength $groups]
        set first [lsearch -not -exact $groups dummy]
        if {$first >= 0} {
            set left $first
        }
        set right [llength $groups]
        set last [lsearch -not -exact [lreverse $groups] dummy]
        if {$last >= 0} {
            set right $last
        }
        foreach count [list $left $right] side {left right} {
            if {$count < $ends} {
                fail dummies "row $row has [counted $count dummy dummies] at its $side end, at least $ends expected"
            }
        }
        lappend counts "row $row $left and $right"
    }
    pass dummies "at least $ends at each row end ([join $counts {, }]), $terminals on $tie"
}

proc checkpat::proverows {units dummyrows} {
    set rows [rowsof $units]
    set order [lsort -integer [dict keys $rows]]
    set active {}
    foreach row $order {
        set groups [lmap instance [dict get $rows $row] {dict get $units $instance group}]
        if {[lsearch -not -exact $groups dummy] >= 0} {
            lappend active $row
        }
    }
    if {$dummyrows eq ""} {
        set dummyrows [expr {[llength $active] > 1 ? 1 : 0}]
    }
    if {$dummyrows == 0} {
        pass rows "[counted [llength $active] row] of units, no dummy rows required"
        return
    }
    set below [lsearch -exact $order [lindex $active 0]]
    set above [expr {[llength $order] - 1 - [lsearch -exact $order [lindex $active end]]}]
    foreach count [list $below $above] side {below above} {
        if {$count < $dummyrows} {
            fail rows "[counted $count {dummy row}] $side the array, at least $dummyrows expected"
        }
    }
    pass rows "[counted [llength $active] row] of units with [counted $below {dummy row}] below and $above above, at least $dummyrows expected"
}

# The record must say what the layout holds
proc checkpat::proverecord {record units groups kind tie} {
    dict for {instance unit} $units {
        if {[dict get $unit group] ne [dict get $unit recorded]} {
            fail record "$instance is [dict get $unit group] in the layout, the record says [dict get $unit recorded]"
        }
    }
    set recorded [dict get $record groups]
    foreach group [lsort [dict keys $groups]] {
        set count [llength [dict get $groups $group]]
        if {![dict exists $recorded $group] || [dict get $recorded $group] != $count} {
            fail record "the record's groups ($recorded) do not give group $group its $count units"
        }
    }
    foreach group [dict keys $recorded] {
        if {![dict exists $groups $group]} {
            fail record "the record's group $group is not in the layout"
        }
    }
    set guard [dict get $record guard]
    set said [dict get $guard kind]
    if {$said ne "none"} {
        append said " on [dict get $guard tie]"
    }
    if {$said ne "$kind on $tie"} {
        fail record "the record says the ring is $said, the layout has $kind on $tie"
    }
    pass record "the record's groups, counts and ring agree with the layout"
}

proc checkpat::run {options} {
    dict with options {}
    say "cell $cell from $dir, expectation $expect"
    set record [readrecord [file join $dir $cell.place.json] $cell]
    set expectfile [file join $expect $cell.tcl]
    set stated [readexpect $expectfile]
    loadlayout $dir $cell
    if {[dict exists $record wrapped]} {
        runguard $dir $cell $record $stated $expectfile
        return
    }
    if {[dict exists $stated wraps]} {
        fail expectation "$expectfile states a wrapped cell, but $cell is an array"
    }
    set resistor [isresistor [dict get $record device]]

    # house rules where the expectation is silent
    set ends [expr {[dict exists $stated dummies] ? [dict get $stated dummies] : 1}]
    set dummyrows [expr {[dict exists $stated dummyrows] ? [dict get $stated dummyrows] : ""}]
    if {[dict exists $stated ring]} {
        lassign [dict get $stated ring] kind tie
    } else {
        set kind [expr {[string match p* [dict get $record device]] && !$resistor ? "nwell" : "pwell"}]
        set tie B
        say "$expectfile states no ring, the house rule asks for $kind on $tie"
    }

    set scratch [file join build checkpat $cell]
    file delete -force $scratch
    file mkdir $scratch

    set found [instances $cell]
    if {[dict size $found] == 0} {
        fail units "the layout has no unit instances"
    }
    set flat [extractflat $cell $scratch]
    set units [proveunits $record $found $dir]
    set extraction [readext [file join $scratch $flat.ext]]
    if {$resistor} {
        lassign [proveresgroups $record $stated $units $extraction $tie] units groups
    } else {
        lassign [provegroups $record $stated $units $extraction $tie] units groups
    }
    provecentroids $units $groups
    provering [file join $scratch $flat.mag] $kind $tie $units
    provedummies $units $ends $tie [expr {$resistor ? "both ends and substrate" : "gate, diffusions and body"}]
    proverows $units $dummyrows
    proverecord $record $units $groups $kind $tie
}

# A guard cell: the wrapped cell inside a closed tap loop on the tie
proc checkpat::runguard {dir cell record stated expectfile} {
    variable grid
    variable tapnames
    set wrapped [dict get $record wrapped]
    if {![dict exists $stated wraps]} {
        fail expectation "$expectfile states no wrapped cell, but $cell is a guard cell"
    }
    if {[dict get $stated wraps] ne $wrapped} {
        fail record "the record wraps $wrapped, the expectation says [dict get $stated wraps]"
    }
    lassign [dict get $stated ring] kind tie
    set guard [dict get $record guard]
    if {[dict get $guard kind] ne $kind || [dict get $guard tie] ne $tie} {
        fail record "the record says the ring is [dict get $guard kind] on [dict get $guard tie], the expectation $kind on $tie"
    }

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
    pass wrapped "$wrapped as $instance, spanning [join [lmap value $bbox {expr {$value * $grid}}] { }] nm"

    set scratch [file join build checkpat $cell]
    file delete -force $scratch
    file mkdir $scratch
    set flat [extractflat $cell $scratch]
    set extraction [readext [file join $scratch $flat.ext]]
    if {$tie ni [dict get $extraction ports]} {
        fail ring "the layout has no port $tie"
    }

    # only taps clear of the wrapped cell can be the guard ring
    set name [dict get $tapnames $kind]
    lassign $bbox wx1 wy1 wx2 wy2
    set flatpath [file join $scratch $flat.mag]
    set all [readtaps $flatpath $kind]
    if {[llength $all] > 0} {
        sametaps $flatpath $kind $all
    }
    set rectangles {}
    foreach box $all {
        lassign $box x1 y1 x2 y2
        if {$x2 <= $wx1 || $x1 >= $wx2 || $y2 <= $wy1 || $y1 >= $wy2} {
            lappend rectangles $box
        }
    }
    if {[llength $rectangles] == 0} {
        fail ring "the layout has no $name outside $wrapped, so no $kind ring around it"
    }
    lassign [flood $rectangles [dict create $wrapped [dict create channel $bbox]]] reached outer
    if {$reached ne ""} {
        fail ring "no closed $name loop around $wrapped, the outside reaches it"
    }
    ringtie $outer $name $tie
    pass ring "a closed $name loop around the whole of $wrapped, on $tie"

    set xs {}
    set ys {}
    foreach box $rectangles {
        lassign $box x1 y1 x2 y2
        lappend xs [expr {$x1 * $grid}] [expr {$x2 * $grid}]
        lappend ys [expr {$y1 * $grid}] [expr {$y2 * $grid}]
    }
    set outer [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {$outer ne [dict get $guard outer_nm]} {
        fail record "the ring spans $outer nm in the layout, the record says [dict get $guard outer_nm]"
    }
    pass record "the record's wrapped cell and ring agree with the layout"
}

# arguments follow this script's own path on Magic's command line
set checkpat::script [file normalize [info script]]
set checkpat::words {}
set checkpat::index [lsearch -exact [lmap word $argv {file normalize $word}] $checkpat::script]
if {$checkpat::index >= 0} {
    set checkpat::words [lrange $argv [expr {$checkpat::index + 1}] end]
}

set checkpat::status 1
try {
    if {$checkpat::index < 0} {
        checkpat::fail usage "cannot find [info script] on the command line \"$argv\""
    }
    checkpat::run [checkpat::arguments $checkpat::words]
    checkpat::say PASS
    set checkpat::status 0
} trap CHECKPAT {message} {
    checkpat::say "FAIL $message"
} on error {message} {
    puts stderr $::errorInfo
    checkpat::say "FAIL internal error: $message"
}
flush stdout
exit $checkpat::status
