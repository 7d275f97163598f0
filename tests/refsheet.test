# The reference's sheets: the unit arrays that ref/schematic.tcl types out, the drawn sheets and
# their labels, and the netlist that make ref writes

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests primitives.tcl]
source [file join $::testroot ref sheetcheck.tcl]

set scratch [file join $::testroot build tests refsheet]
set cases [file join $::testroot tests cases sheets]
set drawn {ref_c1 ref_m1c ref_m8 ref_ncascodes ref_startup ref_trim vref}
set generated {ref_cascodes ref_dvgs_pair ref_loop_mirror ref_m9 ref_ptat_mirror ref_resistors}

# types the arrays out from a copy of the script with the edits applied, into a fresh folder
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

# kit instances of a sheet whose name matches PATTERN
proc units {path pattern} {
    # \u007b and \u007d are the braces of the sheet's lines
    set line "^C \\u007bsky130_fd_pr/\[^\u007d\]*\\u007d \\S+ \\S+ \[0-3\] \[01\] \\u007bname=$pattern "
    regexp -all -line $line [readfile $path]
}

proc typed {cell prefix} {
    units [file join $::scratch $cell.sch] ${prefix}_\\d+
}

proc sheet {cell} {
    file join $::testroot ref $cell.sch
}

proc netlist {} {
    set path [file join $::testroot build ref vref.spice]
    if {![file exists $path]} {
        error "no $path: run make ref first"
    }
    return $path
}

# the test sheet with the edits applied, written to the scratch folder
proc variant {edits} {
    global scratch cases
    file mkdir $scratch
    set text [readfile [file join $cases good.sch]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "variant: the edit wants \"$old\", which good.sch does not hold"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $scratch variant.sch]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the arrays

test units-ptat {the PTAT mirror draws 5, 5, 5 and 9 units} -setup typeout -body {
    lmap group {M1 M3 M5 M11} {typed ref_ptat_mirror $group}
} -result {5 5 5 9}

test units-loop {the loop mirror draws 4, 8 and 7 units} -setup typeout -body {
    lmap group {M6 M7 M10} {typed ref_loop_mirror $group}
} -result {4 8 7}

test units-resistors {R1, R2, RB, R3F and R3 are 15, 36, 6, 28 and 8 units} -setup typeout -body {
    lmap group {R1 R2 RB R3F R3} {typed ref_resistors $group}
} -result {15 36 6 28 8}

test units-m9 {M9 is eight units, so the M9 fault can take three quarters} -setup typeout -body {
    typed ref_m9 M9
} -result 8

test typed-only-arrays {the script types out the six arrays and their symbols, and nothing else} -setup typeout -body {
    lsort [lmap path [glob -directory $scratch *.sch *.sym] {file tail $path}]
} -result [lsort [concat {*}[lmap cell $generated {list $cell.sch $cell.sym}]]]

test pin-inside-box {a symbol pin inside its box is refused} -body {
    typeout {{D {0 -60} G {-80 0} S {0 60} B {40 60}} {D {0 -20} G {-80 0} S {0 60} B {40 60}}}
} -returnCodes error -match glob -result {*pin D at 0 -20 is inside the box*}

test stale-edit {an edit the script does not hold fails} -body {
    typeout {{group M9 12 } {group M9 3 }}
} -returnCodes error -result {typeout: the edit wants "group M9 12 ", which the script does not hold}

# the drawn sheets

test units-drawn {the drawn leaves keep M13 3, M14 8, RDEG 28, RNULL 4, C1 2, M2C 2, M4C 2 and 28 gate devices} -body {
    list [units [sheet ref_startup] M13_\\d+] [units [sheet ref_startup] M14_\\d+] \
        [units [sheet ref_m8] RDEG_\\d+] [units [sheet ref_c1] RNULL_\\d+] [units [sheet ref_c1] C1_\\d+] \
        [units [sheet ref_ncascodes] M2C_\\d+] [units [sheet ref_ncascodes] M4C_\\d+] \
        [units [sheet ref_trim] {S[0-2]_\d+_[NP]}]
} -result {3 8 28 4 2 2 2 28}

# design review R28: the resistor strings of the drawn leaves carry a dummy at each end
test dummies-drawn {ref_m8, ref_c1 and ref_ncascodes each hold two dummies} -body {
    lmap cell {ref_m8 ref_c1 ref_ncascodes} {units [sheet $cell] DUMMY_\\d+}
} -result {2 2 2}

test sheet-kinds {the drawn and the generated sheets say which they are} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $::testroot ref] *.sch]] {
        dict lappend found [sheetcheck::kind $path] [file rootname [file tail $path]]
    }
    list drawn [dict get $found drawn] generated [dict get $found generated]
} -result [list drawn $drawn generated $generated]

test drawn-labels {every label of a drawn sheet stands for one of its pins, or names an inner net once} -body {
    lmap cell $drawn {sheetcheck::labelproblems [sheet $cell]}
} -result [lrepeat [llength $drawn] {}]

test drawn-nets {every net of a drawn sheet reaches two terminals, and every wire name is a net} -body {
    lmap cell $drawn {sheetcheck::netproblems [netlist] $cell [sheetcheck::wirenames [sheet $cell]]}
} -result [lrepeat [llength $drawn] {}]

test labels-good {the test sheet, wired, has no problem} -body {
    sheetcheck::labelproblems [file join $cases good.sch]
} -result {}

test labels-hidden {two halves joined by labels instead of a wire are found} -body {
    sheetcheck::labelproblems [variant {
        "N 100 30 100 70 {}\nC {lab_wire.sym} 100 50 0 0 {name=l1 sig_type=std_logic lab=mid}"
        "C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=mid}\nC {lab_pin.sym} 100 70 0 0 {name=l5 sig_type=std_logic lab=mid}"
    }]
} -result {{lab_pin mid is not a pin of the sheet} {lab_pin mid is not a pin of the sheet}}

test labels-twice {two wires that one name joins are found} -body {
    sheetcheck::labelproblems [variant {
        "N 100 30 100 70 {}" "N 100 30 100 40 {}\nN 100 60 100 70 {}\nC {lab_wire.sym} 100 65 0 0 {name=l6 sig_type=std_logic lab=mid}"
    }]
} -result {{lab_wire mid names a net twice}}

test labels-pin-name {a wire label that names a pin is found} -body {
    sheetcheck::labelproblems [variant {
        "N 100 130 100 200 {}" "N 100 130 100 200 {}\nC {lab_wire.sym} 100 160 0 0 {name=l7 sig_type=std_logic lab=B}"
    }]
} -result {{lab_wire B names a pin}}

test labels-global {a global supply symbol is found} -body {
    sheetcheck::labelproblems [variant {
        "C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=VSS}" "C {gnd.sym} 80 100 0 0 {name=l3 lab=VSS}"
    }]
} -result {{gnd.sym VSS is a label kind that drawn sheets do not use}}

test labels-no-lab {a pin without lab= fails} -body {
    sheetcheck::labelproblems [variant {{name=p2 lab=B} {name=p2}}]
} -returnCodes error -match glob -result {*a iopin.sym, has no lab=}

test labels-garbled {an instance line cut short fails} -body {
    sheetcheck::labelproblems [variant {
        "lab=VSS\}\nC \{lab_pin.sym\} 80 100" "lab=VSS\nC \{lab_pin.sym\} 80 100"
    }]
} -returnCodes error -match glob -result {*is not an instance line xschem writes}

test labels-missing {a missing sheet fails} -body {
    sheetcheck::labelproblems [file join $cases nosuch.sch]
} -returnCodes error -match glob -result {sheetcheck: cannot read *nosuch.sch}

test kind-unmarked {a sheet that says neither drawn nor generated fails} -body {
    sheetcheck::kind [variant [list "T \{Drawn sheet: " "T \{Sheet: "]]
} -returnCodes error -match glob -result {*says neither or both of drawn and generated}

test kind-both {a sheet that says both fails} -body {
    sheetcheck::kind [variant {
        "T \{Drawn sheet: " "T {Generated by ref/schematic.tcl. A test case.} 0 -150 0 0 0.3 0.3 {}\nT \{Drawn sheet: "
    }]
} -returnCodes error -match glob -result {*says neither or both of drawn and generated}

# the net check on hand-written subcircuits

test nets-two {two terminals on every net is no problem} -body {
    sheetcheck::netproblems [file join $cases nets.spice] two {mid}
} -result {}

test nets-one {a net that reaches one terminal is found} -body {
    sheetcheck::netproblems [file join $cases nets.spice] one {}
} -result {{net stub reaches one terminal}}

test nets-unused-pin {a pin that no device uses is found} -body {
    sheetcheck::netproblems [file join $cases nets.spice] unused {}
} -result {{net C reaches one terminal}}

test nets-missing-name {a wire name that the subcircuit does not have is found} -body {
    sheetcheck::netproblems [file join $cases nets.spice] two {mid X}
} -result {{no net X}}

test nets-garbled {a line that is no instance fails} -body {
    sheetcheck::netproblems [file join $cases nets.spice] garbled {}
} -returnCodes error -match glob -result {*garbled: cannot read "Q1 A B B npn"}

test nets-short {an instance with too few nets fails} -body {
    sheetcheck::netproblems [file join $cases nets.spice] short {}
} -returnCodes error -match glob -result {*short: too few nets in "XR1 A B L=72"}

test nets-no-subckt {a subcircuit that is absent or never ends fails} -body {
    list [catch {sheetcheck::netproblems [file join $cases nets.spice] nosuch {}} one] \
        [catch {sheetcheck::netproblems [file join $cases nets.spice] open {}} two] \
        [string match {*has no subcircuit nosuch*} $one] [string match {*has no subcircuit open*} $two]
} -result {1 1 1 1}

# the netlist

test netlist-ports {the top subcircuit has the pins of the Ports table, and each leaf its own} -body {
    lsort [regexp -all -line -inline {^\.subckt .*$} [readfile [netlist]]]
} -result [lsort {{.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2} {.subckt ref_ptat_mirror D1 D3 D5 D11 G S B} {.subckt ref_loop_mirror D6 D7 D10 G S B} {.subckt ref_m1c D G S B} {.subckt ref_cascodes G S3 D3 S5 D5 S7 D7 S10 D10 S11 D11 SB DB B} {.subckt ref_ncascodes D2 D4 G S2 S4 B} {.subckt ref_dvgs_pair D2 D4 DB G S S4 B} {.subckt ref_m9 D G S B} {.subckt ref_m8 D G S B} {.subckt ref_c1 G8 VREF VSS} {.subckt ref_resistors R1_P R1_N R2_P R2_N RB_P RB_N R3F_P R3F_N R3_N R3_T1 R3_T2 R3_T3 R3_T4 R3_T5 R3_T6 R3_T7 R3_T8 B} {.subckt ref_trim T1 T2 T3 T4 T5 T6 T7 T8 VREF TRIM0 TRIM1 TRIM2 VDD VSS} {.subckt ref_startup VDD VSS PG VG2 VCB G8}}]

test netlist-no-m {no instance of our own subcircuits carries m=} -body {
    regexp -all -line -nocase {^x_\S+ .*\ym=} [readfile [netlist]]
} -result 0

test netlist-taps {code c's transmission gate reaches tap c+1, and T8 is R3's top} -body {
    set text [readfile [netlist]]
    list [regexp -line -inline {^x_res .*$} $text] [regexp -line -inline {^XS0_0_N .*?sky130} $text] \
        [regexp -line -inline {^XS0_0_P .*?sky130} $text]
} -result {{{x_res s4 VSS vg9 VSS VDD sb t0 VSS t0 t1 t2 t3 t4 t5 t6 t7 t8 VSS ref_resistors}} {{XS0_0_N A0 TRIMB0 T1 VSS sky130}} {{XS0_0_P A0 TRIM0 T1 VDD sky130}}}

file delete -force $scratch
