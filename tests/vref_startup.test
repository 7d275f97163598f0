# The reference schematic from its zero-current state at 1.8 V, tt, 27 C: doc/vref/zero_state.sp
# as written, and with extra initial conditions, against the operating point of the same netlist.
# Then the startup bench on a copy of the netlist with a capacitor from the sense node X to VDD.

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

# the sense node X of the start-up branch held high with the core off
test from-zero-sense-high {the block starts with the start-up's sense node X held high at first} -body {
    working [fromzero {{.ic v(xdut.x_startup.x)=1.8 v(xdut.x_startup.y)=1.8}}]
} -result 1

# the injector's gate held at VDD for the whole run
test stuck-reads-low {a dead block reads almost no current and no VREF, so only the window catches it} -body {
    set figures [fromzero {{vstuck xdut.x_startup.x 0 1.8}}]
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


# Runs the startup bench through signoff sim on a scratch copy of the project whose netlist
# has CAPACITANCE from X to VDD inside ref_startup, and returns the bench's t_settle_us.
proc coupled {capacitance corner temp {netlist {}}} {
    global scratch
    if {$netlist eq ""} {
        set netlist [file join $::testroot build ref vref.spice]
    }
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set text [readfile $netlist]
    if {![regsub -line {^(\.subckt ref_startup .*)$} $text "\\1\nCXVDD X VDD $capacitance" text]} {
        error "vref.spice: no ref_startup subcircuit"
    }
    set project [file join $scratch coupled_${capacitance}_${corner}_$temp]
    file delete -force $project
    file mkdir [file join $project build ref]
    foreach folder {signoff benches} {
        file copy [file join $::testroot $folder] $project
    }
    set channel [open [file join $project build ref vref.spice] w]
    puts -nonewline $channel $text
    close $channel

    # a missed row makes signoff sim exit 1, and the figure is still printed
    set here [pwd]
    cd $project
    catch {exec signoff sim signoff/vref.toml startup --schematic --corner $corner --at temp=$temp 2>@1} output
    cd $here
    if {![regexp -line "^startup $corner .*temp=$temp\\S*: .*t_settle_us=(\\S+)" $output -> value]} {
        error "startup bench with $capacitance from X to VDD gave no t_settle_us at $corner, $temp C: [lindex [split [string trim $output] \n] end]"
    }
    return $value
}

test coupled-ss-cold {with 10 fF from X to VDD the block starts within 200 us at ss, -40 C} -body {
    expr {[coupled 10f ss -40] <= 200}
} -result 1

test coupled-tt-cold {with 10 fF from X to VDD the block starts within 200 us at tt, -40 C} -body {
    expr {[coupled 10f tt -40] <= 200}
} -result 1

test coupled-netlist-missing {a netlist without the start-up cell is refused} -setup {
    file mkdir $scratch
    set stub [file join $scratch nostartup.spice]
    set channel [open $stub w]
    puts $channel "* no start-up here\n.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2\n.ends"
    close $channel
} -body {
    coupled 10f ss -40 $stub
} -returnCodes error -result {vref.spice: no ref_startup subcircuit}

test coupled-netlist-absent {a missing netlist fails} -body {
    coupled 10f ss -40 [file join $scratch absent.spice]
} -returnCodes error -match glob -result {no *absent.spice: run make ref first}
