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

# the parts, beside this script
set checkpat::folder [file dirname [file normalize [info script]]]
foreach checkpat::part {record expect layout units groups ring dummies run} {
    set checkpat::path [file join $checkpat::folder $checkpat::part.tcl]
    if {[catch {source $checkpat::path} checkpat::message]} {
        checkpat::say "failed setup: cannot load $checkpat::path: $checkpat::message"
        checkpat::say "FAIL setup"
        flush stdout
        exit 1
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
