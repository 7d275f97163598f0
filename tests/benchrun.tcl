# Runs a bench deck as signoff would give it, on a stand-in cell, and reads its figures

source [file join $::testroot tests primitives.tcl]

# -nocell leaves the stand-in out, so the deck has no cell and must fail, and
# -edit OLD NEW puts the lines of the list NEW in place of the deck's one line OLD.
# params go on a .param line after the title. The deck's own .param lines come
# later and win, so a deck default such as ibias can only be changed by -edit.
proc runbench {deck standin params names args} {
    set withcell 1
    set edits {}
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -nocell {set withcell 0}
            -edit {
                if {[llength $args] < 2} {
                    error "runbench: -edit needs a line and its replacement"
                }
                set args [lassign $args old new]
                lappend edits $old $new
            }
            default {error "runbench: unknown option $option"}
        }
    }

    set lines [split [readfile [file join $::testroot benches $deck]] \n]
    foreach {old new} $edits {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "$deck: the edit wants exactly one line \"$old\" and found [llength $found]"
        }
        set lines [lreplace $lines $found $found {*}$new]
    }
    set extra [list ".param vdd=1.8 $params"]
    if {$withcell} {
        lappend extra ".include [file join $::testroot tests cases $standin]"
    }

    set scratch [file join $::testroot build tests [file rootname [file tail $deck]]_bench]
    file mkdir $scratch
    set path [file join $scratch deck.sp]
    set channel [open $path w]
    puts $channel [join [linsert $lines 1 {*}$extra] \n]
    close $channel

    set status [catch {exec ngspice -b $path 2>@1} output options]
    set channel [open [file join $scratch deck.out] w]
    puts $channel $output
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                regsub {\nchild process exited abnormally$} $output {} output
                set first [lindex [ngspiceerrors $output] 0]
                if {$first eq ""} {
                    set first "no error line"
                }
                error "$deck: ngspice exited with status [lindex $code 2]: $first"
            }
            CHILDKILLED {error "$deck: ngspice was killed by [lindex $code 2]"}
            default {error "$deck: ngspice did not run: $output"}
        }
    }
    return [benchfigures $deck $output $names]
}

# lines ngspice starts with Error or ERROR
proc ngspiceerrors {output} {
    return [lmap line [regexp -all -inline -line -nocase {^[ \t]*error\y.*$} $output] {
        string trim $line
    }]
}

# Every named figure must be printed as NAME = NUMBER, and a figure printed
# more than once must read the same each time. ngspice prints INF, -INF and
# -NAN for values that are not finite, and nothing after the = when the
# vector could not be computed.
proc benchfigures {deck output names} {
    set errors [ngspiceerrors $output]
    set cause [expr {[llength $errors] ? " (ngspice: [lindex $errors 0])" : ""}]
    set number {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set figures {}
    foreach name $names {
        set pattern "^[regsub -all {[^A-Za-z0-9_]} $name {\\&}] =(.*)$"
        set values [lmap {line value} [regexp -all -inline -line $pattern $output] {
            string trim $value
        }]
        if {![llength $values]} {
            error "$deck: $name is missing from the output$cause"
        }
        foreach value $values {
            if {![regexp $number $value] || [expr {abs(double($value))}] == Inf} {
                error "$deck: $name is not a number: \"$value\"$cause"
            }
        }
        set distinct [lsort -real -unique $values]
        if {[llength $distinct] > 1} {
            error "$deck: $name is printed [llength $values] times with different values: [join $values {, }]"
        }
        dict set figures $name [format %.4f [lindex $values 0]]
    }
    if {[llength $errors]} {
        error "$deck: ngspice printed an error: [lindex $errors 0]"
    }
    return $figures
}
