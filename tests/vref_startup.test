# The reference schematic from its zero-current state at 1.8 V, tt, 27 C: doc/vref/zero_state.sp
# as written, and with extra initial conditions, against the operating point of the same netlist

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

set scratch [file join $::testroot build tests vref_startup]

# runs the deck with the lines EXTRA added after its .ic lines and returns its figures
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
    return [benchfigures zero_state.sp $output {idd_ua vref_mv vref_op_mv}]
}

# within 1 % of the operating point and above half the 0.95 uA design current
proc working {figures} {
    dict with figures {
        expr {abs($vref_mv / $vref_op_mv - 1) < 0.01 && $idd_ua > 0.475}
    }
}

test from-zero {the start-up brings the block from the zero-current state to its operating point} -body {
    working [fromzero]
} -result 1

# The sense node X of the start-up branch held high with the core off: M13's leakage and
# the M14 stack are both at picoamperes, so X falls over seconds and the block is still
# dead at the end of the deck.
test from-zero-sense-high {the block starts with the start-up's sense node X held high at first} -body {
    working [fromzero {{.ic v(xdut.x_startup.x)=1.8 v(xdut.x_startup.y)=1.8}}]
} -result 1

test stuck-reads-low {a dead block reads almost no current and no VREF, so only the window catches it} -body {
    set figures [fromzero {{.ic v(xdut.x_startup.x)=1.8 v(xdut.x_startup.y)=1.8}}]
    dict with figures {
        list [expr {$idd_ua < 0.01}] [expr {$vref_mv < 541}] [expr {$vref_op_mv > 541}]
    }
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

