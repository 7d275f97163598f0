# Netlists and placement records written beside each cell

namespace eval dum {}

# devices: one {instance drain gate source body device w_nm l_nm} per unit
proc dum::netlisttext {command cell ports devices} {
    set lines [list "* $cell, written by $command" ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device instance drain gate source body model wnm lnm
        lappend lines "X$instance $drain $gate $source $body sky130_fd_pr__$model w=[um $wnm] l=[um $lnm]"
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# extra: more key and JSON value pairs, written after the common fields
proc dum::recordtext {record {extra {}}} {
    set slots {}
    foreach slot [dict get $record slots] {
        lappend slots [json::write object \
            row [dict get $slot row] column [dict get $slot column] \
            x_nm [dict get $slot x] y_nm [dict get $slot y] \
            group [json::write string [dict get $slot group]] \
            instance [json::write string [dict get $slot instance]]]
    }
    set ports [lmap name [dict get $record ports] {json::write string $name}]
    set guard [dict get $record guard]
    if {[dict get $guard kind] eq "none"} {
        set ring [json::write object kind [json::write string none]]
    } else {
        set ring [json::write object \
            kind [json::write string [dict get $guard kind]] \
            tie [json::write string [dict get $guard tie]] \
            outer_nm [json::write array {*}[dict get $guard outer]] \
            inner_nm [json::write array {*}[dict get $guard inner]]]
    }
    set groups {}
    dict for {name count} [dict get $record groups] {
        lappend groups $name $count
    }
    return "[json::write object \
        cell [json::write string [dict get $record cell]] \
        primitive [json::write string [dict get $record primitive]] \
        device [json::write string [dict get $record device]] \
        w_nm [dict get $record w] l_nm [dict get $record l] \
        pitch_nm [json::write object x [dict get $record pitchx] y [dict get $record pitchy]] \
        dummies [dict get $record dummies] dummy_rows [dict get $record dummyrows] \
        groups [json::write object {*}$groups] \
        slots [json::write array {*}$slots] \
        ports [json::write array {*}$ports] \
        guard $ring {*}$extra]\n"
}

# Write text files through temporary names so that a failed call leaves
# no partial file behind
proc dum::writefiles {files} {
    set written {}
    try {
        dict for {path text} $files {
            set temporary $path.partial
            set channel [open $temporary w]
            puts -nonewline $channel $text
            close $channel
            lappend written $temporary $path
        }
        foreach {temporary path} $written {
            file rename -force $temporary $path
        }
    } on error {message options} {
        foreach {temporary path} $written {
            file delete -force $temporary
        }
        return -options $options $message
    }
}
