# Types out the deck of one model-library section for make classic: the op, tc and line
# benches of this folder, every measurement point of the section in one .control run.

namespace eval classic {}

# A bench deck split into its circuit lines, its .csparam names and its .control lines
proc classic::benchparts {path} {
    if {![file readable $path]} {
        error "$path: no such bench"
    }
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel

    set circuit {}
    set csparams {}
    set control {}
    set part circuit
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        switch -- $part {
            circuit {
                if {[string trim $line] eq "" || [string index $word 0] eq "*"} {
                    continue
                }
                if {$word eq ".control"} {
                    set part control
                } elseif {[regexp {^\.csparam\s+([A-Za-z_]\w*)\s*=\s*\{\s*\1\s*\}\s*$} $line -> name]} {
                    lappend csparams $name
                } elseif {$word in {.lib .include .inc .temp .option .options .csparam .end .endc}} {
                    error "$path: the classic run types its own \"$word\" and cannot take the deck's \"$line\""
                } else {
                    lappend circuit $line
                }
            }
            control {
                if {$word eq ".endc"} {
                    set part end
                } elseif {[string trim $line] ni {{} {set num_threads=1}}} {
                    lappend control $line
                }
            }
            end {
                if {$word ni {{} .end}} {
                    error "$path: \"$line\" follows .endc"
                }
            }
        }
    }
    if {$part ne "end"} {
        error "$path: no .control ... .endc section"
    }
    return [dict create circuit $circuit csparams $csparams control $control]
}

# The line that loads the models, for the decks of make classic and of its tests
proc classic::libline {library section} {
    return ".lib $library $section"
}

# The deck for one section. Each point is a dict with bench (op, tc or line), code, and
# temp, vdd, vlo or vhi as the bench needs them. Every point prints its bench's figures
# between a "classic: point" line and a "classic: done" line.
proc classic::deck {benches library section netlist points} {
    set parts {}
    foreach bench {op tc line} {
        dict set parts $bench [classic::benchparts [file join $benches $bench.sp]]
    }
    set circuit [dict get $parts op circuit]
    foreach bench {tc line} {
        if {[dict get $parts $bench circuit] ne $circuit} {
            error "$bench.sp: its circuit is not the op bench's, so one run cannot hold both"
        }
    }

    set codes [lsort -unique [lmap point $points {dict get $point code}]]
    if {[llength $codes] != 1} {
        error "the points ask for codes [join $codes {, }], and one run holds one code"
    }
    set firstvdd [lindex [lmap point $points {expr {[dict exists $point vdd] ? [dict get $point vdd] : [continue]}}] 0]
    if {$firstvdd eq ""} {
        set firstvdd 1.8
    }

    # the continuous and classic cards alike overflow in their first Newton
    # attempt at some temperatures, so every op starts with gmin stepping
    set lines [list "make classic: $section of [file tail [file dirname $library]]/[file tail $library]" \
        [classic::libline $library $section] \
        ".include $netlist" \
        ".option noopiter" \
        ".param vdd=$firstvdd code=[lindex $codes 0]" \
        {*}$circuit \
        .control \
        {set num_threads=1}]

    foreach point $points {
        set bench [dict get $point bench]
        if {![dict exists $parts $bench]} {
            error "no bench $bench in the classic run"
        }
        lappend lines "" destroy\ all
        if {[dict exists $point temp]} {
            lappend lines "set temp = [dict get $point temp]"
        }
        if {[dict exists $point vdd]} {
            lappend lines "alter vdd dc = [dict get $point vdd]"
        }
        set csparams [dict get $parts $bench csparams]
        if {[llength $csparams]} {
            lappend lines "setplot const"
            foreach name $csparams {
                if {![dict exists $point $name]} {
                    error "$bench.sp needs $name, which the point does not give"
                }
                lappend lines "let $name = [dict get $point $name]"
            }
        }
        lappend lines "echo \"classic: point [classic::where $point]\"" \
            {*}[dict get $parts $bench control] \
            {echo "classic: done"}
    }
    lappend lines "" {echo "classic: end of run"} .endc .end
    return [join $lines \n]\n
}

# A point as its bench and conditions, in the order of the sign-off's tables
proc classic::where {point} {
    set words [list [dict get $point bench]]
    foreach key {code temp vdd vlo vhi} {
        if {[dict exists $point $key]} {
            lappend words $key=[dict get $point $key]
        }
    }
    return [join $words]
}
