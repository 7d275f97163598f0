# The reference's sheets as ref/schematic.tcl types them out, and the netlist that make ref writes

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests primitives.tcl]

set scratch [file join $::testroot build tests refsheet]

# types the sheets out from a copy of the script with the edits applied, into a fresh folder
proc typeout {{edits {}}} {
    global scratch
    file delete -force $scratch
    file mkdir $scratch
    set text [readfile [file join $::testroot ref schematic.tcl]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "typeout: the edit wants \"$old\", which the script does not hold"
        }
        set text [string map [list $old $new] $text]
    }
    set script [file join $scratch schematic.tcl]
    set channel [open $script w]
    puts -nonewline $channel $text
    close $channel
    exec tclsh $script $scratch 2>@1
}

# kit instances of one sheet whose name starts with PREFIX_
proc units {cell prefix} {
    global scratch
    # \u007b and \u007d are the braces of the sheet's lines
    set pattern "^C \\u007bsky130_fd_pr/\[^\u007d\]*\\u007d \\S+ \\S+ 0 0 \\u007bname=${prefix}_\\d+ "
    regexp -all -line $pattern [readfile [file join $scratch $cell.sch]]
}

proc netlist {} {
    set path [file join $::testroot build ref vref.spice]
    if {![file exists $path]} {
        error "no $path: run make ref first"
    }
    readfile $path
}

test units-ptat {the PTAT mirror draws 5, 5, 5 and 9 units} -setup typeout -body {
    lmap group {M1 M3 M5 M11} {units ref_ptat_mirror $group}
} -result {5 5 5 9}

test units-loop {the loop mirror draws 4, 8 and 7 units} -setup typeout -body {
    lmap group {M6 M7 M10} {units ref_loop_mirror $group}
} -result {4 8 7}

test units-resistors {R1, R2, RB, R3F and R3 are 15, 36, 6, 28 and 8 units} -setup typeout -body {
    lmap group {R1 R2 RB R3F R3} {units ref_resistors $group}
} -result {15 36 6 28 8}

test units-m9 {M9 is eight units, so the M9 fault can take three quarters} -setup typeout -body {
    units ref_m9 M9
} -result 8

test port-mismatch {a top-sheet entry whose ports differ from its leaf's is refused} -body {
    typeout {{x_m9 ref_m9 {D d9 G vg9 S VSS B VSS}} {x_m9 ref_m9 {G vg9 D d9 S VSS B VSS}}}
} -returnCodes error -match glob -result {*x_m9: ports G D S B are not ref_m9's D G S B*}

test stale-edit {an edit the script does not hold fails} -body {
    typeout {{group M9 12 } {group M9 3 }}
} -returnCodes error -result {typeout: the edit wants "group M9 12 ", which the script does not hold}

test netlist-ports {the netlist's top subcircuit has the pins of the Ports table} -body {
    regexp -line -inline {^\.subckt vref .*$} [netlist]
} -result {{.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2}}

test netlist-no-m {no instance of our own subcircuits carries m=} -body {
    regexp -all -line -nocase {^x_\S+ .*\ym=} [netlist]
} -result 0

test netlist-taps {code c's transmission gate reaches tap c+1, and T8 is R3's top} -body {
    set text [netlist]
    list [regexp -line -inline {^x_res .*$} $text] [regexp -line -inline {^XS0_0_N .*?sky130} $text] \
        [regexp -line -inline {^XS0_0_P .*?sky130} $text]
} -result {{{x_res s4 VSS vg9 VSS VDD sb t0 VSS t0 t1 t2 t3 t4 t5 t6 t7 t8 VSS ref_resistors}} {{XS0_0_N A0 TRIMB0 T1 VSS sky130}} {{XS0_0_P A0 TRIM0 T1 VDD sky130}}}

file delete -force $scratch
