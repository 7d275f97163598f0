# The part of TOML that the sign-off configurations and limits files use

namespace eval toml {}

# A file as a dict. Tables are dicts, arrays of tables lists of dicts, arrays
# Tcl lists, strings and numbers plain values. Anything else is an error that
# names the file and line.
proc toml::readfile {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set document {}
    set kinds {}
    set lines [split $text \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [toml::uncomment [lindex $lines $index]]]
        if {$line eq ""} {
            continue
        }

        # an array may run over several lines
        while {[regexp {^[A-Za-z0-9_-]+\s*=\s*\[} $line] && [toml::unclosed $line] && $index + 1 < $count} {
            incr index
            append line " " [string trim [toml::uncomment [lindex $lines $index]]]
        }

        if {[catch {
            if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
                if {[dict exists $document $name] && [dict get $kinds $name] ne "array"} {
                    error "$name is already a key or a table"
                }
                dict lappend document $name {}
                dict set kinds $name array
                set current [list array $name]
            } elseif {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
                if {[dict exists $document $name]} {
                    error "$name is defined twice"
                }
                dict set document $name {}
                dict set kinds $name table
                set current [list table $name]
            } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
                lassign [toml::value $rest 0] value end
                set tail [string trim [string range $rest $end end]]
                if {$tail ne ""} {
                    error "unexpected \"$tail\" after the value"
                }
                if {![info exists current]} {
                    set table $document
                } elseif {[lindex $current 0] eq "table"} {
                    set table [dict get $document [lindex $current 1]]
                } else {
                    set table [lindex [dict get $document [lindex $current 1]] end]
                }
                if {[dict exists $table $key]} {
                    error "$key is set twice"
                }
                dict set table $key $value
                if {![info exists current]} {
                    dict set kinds $key key
                    set document $table
                } elseif {[lindex $current 0] eq "table"} {
                    dict set document [lindex $current 1] $table
                } else {
                    set tables [dict get $document [lindex $current 1]]
                    dict set document [lindex $current 1] [lreplace $tables end end $table]
                }
            } else {
                error "not a key, a table or a comment"
            }
        } message]} {
            error "$path:$number: cannot read \"$line\": $message"
        }
    }
    return $document
}

# The value that starts at index START of TEXT, and the index just after it
proc toml::value {text start} {
    set start [toml::skip $text $start]
    set first [string index $text $start]
    switch -- $first {
        \" {
            set value {}
            set index [expr {$start + 1}]
            while 1 {
                set char [string index $text $index]
                if {$char eq ""} {
                    error "the string is not closed"
                }
                if {$char eq "\""} {
                    return [list $value [expr {$index + 1}]]
                }
                if {$char eq "\\"} {
                    incr index
                    set escaped [string index $text $index]
                    if {![dict exists {\" \" \\ \\ n \n t \t} $escaped]} {
                        error "unknown escape \\$escaped"
                    }
                    append value [dict get {\" \" \\ \\ n \n t \t} $escaped]
                } else {
                    append value $char
                }
                incr index
            }
        }
        \[ {
            set items {}
            set index [toml::skip $text [expr {$start + 1}]]
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            while 1 {
                lassign [toml::value $text $index] item index
                lappend items $item
                set index [toml::skip $text $index]
                set char [string index $text $index]
                if {$char eq "\]"} {
                    return [list $items [expr {$index + 1}]]
                }
                if {$char ne ","} {
                    error "the array is not closed"
                }

                # a comma may end the array
                set index [toml::skip $text [expr {$index + 1}]]
                if {[string index $text $index] eq "\]"} {
                    return [list $items [expr {$index + 1}]]
                }
            }
        }
        \{ {
            set table {}
            set index [toml::skip $text [expr {$start + 1}]]
            if {[string index $text $index] eq "\}"} {
                return [list $table [expr {$index + 1}]]
            }
            while 1 {
                if {![regexp -start $index -indices {\A([A-Za-z0-9_-]+)\s*=} $text whole key]} {
                    error "the inline table wants KEY = VALUE"
                }
                set name [string range $text {*}$key]
                if {[dict exists $table $name]} {
                    error "$name is set twice"
                }
                lassign [toml::value $text [expr {[lindex $whole 1] + 1}]] item index
                dict set table $name $item
                set index [toml::skip $text $index]
                set char [string index $text $index]
                if {$char eq "\}"} {
                    return [list $table [expr {$index + 1}]]
                }
                if {$char ne ","} {
                    error "the inline table is not closed"
                }
                set index [toml::skip $text [expr {$index + 1}]]
            }
        }
    }
    if {[regexp -start $start -indices {\A(true|false)\M} $text found]} {
        return [list [string range $text {*}$found] [expr {[lindex $found 1] + 1}]]
    }
    if {[regexp -start $start -indices {\A[-+]?([0-9]+(\.[0-9]+)?|\.[0-9]+)([eE][-+]?[0-9]+)?} $text found]} {
        set end [expr {[lindex $found 1] + 1}]
        if {[regexp {^[A-Za-z0-9_.]} [string range $text $end end]]} {
            error "\"[string range $text $start end]\" is not a value"
        }
        return [list [string range $text {*}$found] $end]
    }
    if {$first eq ""} {
        error "the value is missing"
    }
    error "\"[string range $text $start end]\" is not a value"
}

# LINE without a comment that starts outside a string
proc toml::uncomment {line} {
    set quoted 0
    set escaped 0
    set index 0
    foreach char [split $line {}] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# whether LINE leaves a bracket open outside its strings
proc toml::unclosed {line} {
    set depth 0
    set quoted 0
    set escaped 0
    foreach char [split $line {}] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted} {
            if {$char eq "\\"} {
                set escaped 1
            } elseif {$char eq "\""} {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        }
    }
    return [expr {$depth > 0}]
}

proc toml::skip {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}
