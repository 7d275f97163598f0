# The reference schematic from its zero-current state at 1.8 V, tt, 27 C: doc/vref/zero_state.sp
# as written, and with extra initial conditions, against the operating point of the same netlist

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests primitives.tcl]

set scratch [file join $::testroot build tests vref_startup]

# runs the deck with the lines EXTRA added after its .ic lines and returns {idd_ua vref_mv vref_op_mv}
proc fromzero {{extra {}} {source {}}} {
    global scratch
    if {$source eq ""} {
        set source [file join $::testroot doc vref zero_state.sp]
    }
    set netlist [file join $::testroot build ref vref.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set text [readfile $source]
    set text [string map [list ../../build/ref/vref.spice $netlist] $text]
    set lines [split $text \n]
    set at [lsearch -exact $lines {.control}]
    if {$at < 0} {
        error "zero_state.sp: no .control line"
    }
    set lines [linsert $lines $at {*}$extra]
    file mkdir $scratch
    set deck [file join $scratch deck.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    # ngspice writes its model warnings into the folder it runs in
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "zero_state.sp: ngspice failed: [lindex [split $output \n] end]"
    }
    set figures {}
    foreach name {idd_ua vref_mv vref_op_mv} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
            error "zero_state.sp: no number for $name"
        }
        lappend figures $value
    }
    return $figures
}

# within 1 % of the operating point and above half the 0.95 uA design current
proc working {figures} {
    lassign $figures idd vref op
    expr {abs($vref / $op - 1) < 0.01 && $idd > 0.475}
}

test from-zero {the start-up brings the block from the zero-current state to its operating point} -body {
    working [fromzero]
} -result 1

# The sense node X of the start-up branch held high with the core off: M13's leakage
# outruns the M14 stack, the injector stays off and the block stays dead.
test from-zero-sense-high {the block starts with the start-up's sense node X held high at first} -body {
    working [fromzero {{.ic v(xdut.x_startup.x)=1.8 v(xdut.x_startup.y)=1.8}}]
} -result 1

test stuck-reads-low {a dead block reads almost no current and no VREF, so only the window catches it} -body {
    lassign [fromzero {{.ic v(xdut.x_startup.x)=1.8 v(xdut.x_startup.y)=1.8}}] idd vref op
    list [expr {$idd < 0.01}] [expr {$vref < 541}] [expr {$op > 541}]
} -result {1 1 1}

test garbled-deck {a deck without its .control line is refused} -setup {
    file mkdir $scratch
    set garbled [file join $scratch garbled.sp]
    set channel [open $garbled w]
    puts $channel "title only\n.end"
    close $channel
} -body {
    fromzero {} $garbled
} -returnCodes error -result {zero_state.sp: no .control line}

test missing-deck {a missing deck fails} -body {
    fromzero {} [file join $scratch nodeck.sp]
} -returnCodes error -match glob -result {couldn't open *nodeck.sp*}

