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
    return -code error -errorcode [list CHECKPAT $proof] "$proof: $text"
}

# what each input of a proof is called when it did not come through
namespace eval checkpat {
    variable inputs {
        record "the record" stated "the expectation" loaded "the layout"
        found "the layout's units" extraction "the extraction" flatpath "the extraction"
        arecord "the array's record" astated "the array's expectation" kind "the expected ring"
        tie "the expected ring" wrappedat "the wrapped cell" units "the units"
        owner "the extracted devices" assigned "the groups" groups "the groups"
    }
    variable failed {}
    variable notrun {}
}

# Run one proof when the inputs it needs, variables of the caller, came
# through. A failure is printed and the run goes on, so that every proof
# the inputs allow is made and the last line lists every failure.
proc checkpat::prove {proof needs script} {
    variable inputs
    variable failed
    variable notrun
    set missing {}
    foreach name $needs {
        if {![uplevel 1 [list info exists $name]]} {
            dict set missing [dict get $inputs $name] 1
        }
    }
    if {[dict size $missing] > 0} {
        if {$proof ni $failed && $proof ni $notrun} {
            lappend notrun $proof
            say "not run $proof: needs [join [dict keys $missing] {, }]"
        }
        return
    }
    try {
        uplevel 1 $script
    } trap CHECKPAT {message options} {
        say "failed $message"
        set name [lindex [dict get $options -errorcode] 1]
        if {$name ni $failed} {
            lappend failed $name
        }
    } on error {message} {
        puts stderr $::errorInfo
        say "failed $proof: internal error: $message"
        if {$proof ni $failed} {
            lappend failed $proof
        }
    }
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
    if {$kind ne "none"} {
        if {![dict exists $guard tie] || ![isname [dict get $guard tie]]} {
            fail record "$path has a $kind guard without a tie net"
        }
        readboxes $path $guard
    }
    return $record
}

# a ring's outer and inner boxes, four integers each
proc checkpat::readboxes {path guard} {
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
    readboxes $path $guard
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

# Proof 1: every slot is a unit of the recorded device at its recorded
# place, moved by the offset in nm of an array placed in a guard cell
proc checkpat::proveunits {record found dir {offset {0 0}}} {
    variable grid
    lassign $offset offsetx offsety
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
        set roundx [expr {(($x1 + $x2) / 2) * $grid - $offsetx}]
        set roundy [expr {(($y1 + $y2) / 2) * $grid - $offsety}]
        if {$roundx != [dict get $slot x_nm] || $roundy != [dict get $slot y_nm]} {
            fail units [format "%s has its channel centre at x %s nm, y %s nm, which the record would give as %d, %d, but it says %d, %d" \
                $instance [half [expr {$doublex - 2 * $offsetx}]] [half [expr {$doubley - 2 * $offsety}]] \
                $roundx $roundy [dict get $slot x_nm] [dict get $slot y_nm]]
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
proc checkpat::provegroups {record units owner ports tie} {
    variable grid
    variable source
    variable gate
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
    return [list $units $groups]
}

# Group counts against the expectation, once every unit has its group
proc checkpat::countgroups {expect units groups portformat origin} {
    set counts [comparecounts $expect $groups $portformat]
    set dummies [llength [lsearch -all -exact [lmap {instance unit} $units {dict get $unit group}] dummy]]
    pass groups "from $origin, [join $counts {, }] and [counted $dummies dummy dummies], as expected"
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
proc checkpat::proveresgroups {units owner ports tie} {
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

proc checkpat::proverows {units expect} {
    set rows [rowsof $units]
    set order [lsort -integer [dict keys $rows]]
    set active {}
    foreach row $order {
        set groups [lmap instance [dict get $rows $row] {dict get $units $instance group}]
        if {[lsearch -not -exact $groups dummy] >= 0} {
            lappend active $row
        }
    }
    # an expectation can ask for more dummy rows than the house rule, never fewer
    set dummyrows [expr {[llength $active] > 1 ? 1 : 0}]
    if {[dict exists $expect dummyrows]} {
        set dummyrows [expr {max($dummyrows, [dict get $expect dummyrows])}]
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

# rows of the record that hold units
proc checkpat::recordrows {record} {
    set rows {}
    foreach slot [dict get $record slots] {
        if {[dict get $slot group] ne "dummy"} {
            dict set rows [dict get $slot row] 1
        }
    }
    return [dict size $rows]
}

# The house rule of a dummy row below and above an array of two or more rows
# of units holds whatever the expectation says
proc checkpat::checkdummyrows {record expect path} {
    set rows [recordrows $record]
    if {[dict exists $expect dummyrows] && [dict get $expect dummyrows] < 1 && $rows > 1} {
        fail expectation "$path asks for [dict get $expect dummyrows] dummy rows, below the house rule of one below and one above an array of $rows rows of units"
    }
}

# The record's groups and counts must be what the layout holds
proc checkpat::compareslots {record units groups} {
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
    pass record "the record's groups and counts agree with the layout"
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

# A guard cell's record and expectation must name the same wrapped cell and ring
proc checkpat::matchguard {record stated expectfile cell} {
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
    prove groups {arecord units extraction tie} {
        set model sky130_fd_pr__[dict get $arecord device]
        if {[isresistor [dict get $arecord device]]} {
            set owner [owners $units $extraction rsubckt $model]
            set ports [checkports $extraction [list $tie]]
            lassign [proveresgroups $units $owner $ports $tie] assigned groups
            set origin "the ports each string reaches"
            set portformat {ports %s_*}
        } else {
            set owner [owners $units $extraction msubckt $model]
            set ports [checkports $extraction [list $checkpat::source $tie]]
            lassign [provegroups $arecord $units $owner $ports $tie] assigned groups
            set origin "the extracted drains"
            set portformat {port D%s}
        }
    }
    prove groups {astated assigned groups} {countgroups $astated $assigned $groups $portformat $origin}
    prove centroids {assigned groups} {provecentroids $assigned $groups}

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
    prove record {arecord assigned groups} {compareslots $arecord $assigned $groups}
    if {$guarded} {
        prove record {record flatpath wrappedat} {compareguardring $record $flatpath $wrappedat}
    } else {
        prove record {arecord flatpath kind tie units} {comparering $arecord $kind $tie $flatpath $units}
    }
}

# arguments follow this script's own path on Magic's command line
set checkpat::script [file normalize [info script]]
set checkpat::words {}
set checkpat::index [lsearch -exact [lmap word $argv {file normalize $word}] $checkpat::script]
if {$checkpat::index >= 0} {
    set checkpat::words [lrange $argv [expr {$checkpat::index + 1}] end]
}

checkpat::prove usage {} {
    if {$checkpat::index < 0} {
        checkpat::fail usage "cannot find [info script] on the command line \"$argv\""
    }
    set checkpat::options [checkpat::arguments $checkpat::words]
}
if {[info exists checkpat::options]} {
    checkpat::prove run {} {checkpat::run $checkpat::options}
}

set checkpat::status 1
if {[llength $checkpat::failed] == 0 && [llength $checkpat::notrun] == 0} {
    checkpat::say PASS
    set checkpat::status 0
} else {
    set checkpat::verdict "FAIL [join $checkpat::failed {, }]"
    # a name that failed in one part and was not run in another counts as failed
    set checkpat::notrun [lmap proof $checkpat::notrun {
        if {$proof in $checkpat::failed} continue
        set proof
    }]
    if {[llength $checkpat::notrun] > 0} {
        append checkpat::verdict "; not run: [join $checkpat::notrun {, }]"
    }
    checkpat::say $checkpat::verdict
}
flush stdout
exit $checkpat::status
