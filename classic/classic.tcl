#!/usr/bin/env tclsh
# make classic: the reference's op, tc and line benches under the kit's classic ngspice
# library, one run a section, held to the rows of its sign-off configuration.
# usage: tclsh classic/classic.tcl ?-netlist FILE? ?-library FILE? ?-sections LIST? ?-jobs N? ?-out DIR?
# -ngspice gives the command that runs a deck in its folder, with the deck's name last.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root classic check.tcl]

set options [dict create \
    -config signoff/vref.toml \
    -rows {supply_current tc_box line_regulation idd_typical vref_level vref_window} \
    -sections {tt ss ff hh ll} \
    -corners {tt tt ss ss ff ff hh tt ll tt} \
    -library {} -netlist {} -out build/classic -jobs 2 -ngspice {ngspice -b}]
if {[llength $argv] % 2} {
    puts "classic: options come in pairs: $argv"
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts "classic: unknown option $option"
        exit 1
    }
    dict set options $option $value
}
dict with options {}

if {[catch {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {${-library} eq ""} {
        set -library [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    }
    if {![file readable ${-library}]} {
        error "no library ${-library}"
    }
    if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} {
        error "-jobs wants a count, not \"${-jobs}\""
    }

    lassign [classic::rows $root ${-config} ${-rows}] rows corners

    # the schematic's netlist until the configuration names a layout
    if {${-netlist} eq ""} {
        set library [dict get [toml::readfile [file join $root ${-config}]] library]
        if {[dict exists $library layout] && [dict get $library layout] ne ""} {
            error "${-config} names a layout, so give -netlist the extracted netlist that signoff wrote"
        }
        set -netlist [dict get $library schematic]
    }
    set netlist [file normalize [file join $root ${-netlist}]]
    if {![file readable $netlist]} {
        error "no netlist $netlist (make ref writes the schematic's)"
    }
} message]} {
    puts "classic: $message"
    puts "classic: FAIL"
    exit 1
}

puts "classic: netlist $netlist"
puts "classic: library ${-library}, sections ${-sections}"

# one folder and one ngspice a section, at most -jobs at once
set out [file normalize [file join $root ${-out}]]
set queue {}
set runs {}
set failures {}
foreach section ${-sections} {
    if {[catch {
        if {![dict exists ${-corners} $section]} {
            error "no corner is named for the section $section"
        }
        lassign [classic::points $rows $corners $section [dict get ${-corners} $section]] points byrow
        set folder [file join $out $section]
        classic::prepare $folder [classic::deck [file join $root benches] ${-library} $section $netlist $points]
        dict set runs $section [dict create folder $folder points $points byrow $byrow]
        lappend queue $section
    } message]} {
        lappend failures "$section: $message"
    }
}

proc start {section} {
    global runs running output
    set folder [dict get $runs $section folder]
    set command [list sh -c {cd "$1" && shift && exec "$@" deck.sp 2>&1} sh $folder {*}${::-ngspice}]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set output($section) {}
    fileevent $channel readable [list collect $section $channel]
    incr running
}

proc collect {section channel} {
    global runs running finished output
    append output($section) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set runs $section status [expr {$status ? $message : ""}]
    set file [open [file join [dict get $runs $section folder] run.out] w]
    puts -nonewline $file $output($section)
    close $file
    incr running -1
    incr finished
}

set start [clock milliseconds]
set running 0
set finished 0
set total [llength $queue]
while {$finished < $total} {
    while {$running < ${-jobs} && [llength $queue]} {
        set queue [lassign $queue section]
        start $section
    }
    vwait finished
}

# every section's table lines, then the worst of each row
set lines {}
foreach section ${-sections} {
    if {![dict exists $runs $section status]} {
        continue
    }
    if {[catch {
        set run [dict get $runs $section]
        if {[dict get $run status] ne ""} {
            error "ngspice failed: [dict get $run status]"
        }
        set figures [classic::readrun [file join [dict get $run folder] run.out] [dict get $run points]]
        lappend lines {*}[classic::judge $rows $section [dict get $run byrow] $figures]
    } message]} {
        lappend failures "$section: $message"
    }
}

puts ""
puts -nonewline [classic::table $lines]
puts "\nclassic: the worst of each row"
puts -nonewline [classic::table [classic::worst $rows $lines]]
puts ""
foreach failure $failures {
    puts "classic: $failure"
}
set misses [llength [lsearch -all -index 6 $lines MISSED]]
puts "classic: [llength $lines] figures, $misses missed, [llength $failures] runs failed, [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
if {$misses || [llength $failures] || ![llength $lines]} {
    puts "classic: FAIL"
    exit 1
}
puts "classic: PASS"
