# The matched leaves of the reference, drawn from the primitives into build/dumal.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ref/cells.tcl

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] dumal]
package require dumal
random seed 1

# Letters go to groups in alphabetical order, so -names and -ratio list them A, B, C, ...
# The Reference note gives each pattern's reason.
if {[catch {
    set built {}

    # M1 A, M3 B, M5 C, M11 D. Four groups of odd count cannot all take the middle of a
    # mirror-image row, so the middle slot is a dummy and each group sums to zero about it.
    lappend built [dum::mirror -dev pfet_01v8 -w 2.5 -l 4 -ratio {1 1 1 1} -names {1 3 5 11} \
        -pattern BCADDADBCDDC.DABDABCBCADD -guard nwell -name ref_ptat_mirror]

    # M6 A, M7 B, M10 C, mirror-image with M10's odd unit in the middle
    lappend built [dum::mirror -dev pfet_01v8 -w 2.5 -l 4 -ratio {1 1 1} -names {6 7 10} \
        -pattern CBABCBACBCBCABCBABC -guard nwell -name ref_loop_mirror]

    # cascodes of M3 A, M5 B, M7 C, M10 D, M11 E and the bias diode MCB F on one gate, each
    # with its own source and drain; MCB holds the middle
    lappend built [dum::mirror -dev pfet_01v8 -w 2 -l 1 -ratio {1 1 1 1 1 1} \
        -names {3 5 7 10 11 B} -sources ABCDEF \
        -pattern DCCDEECAABBEDCBDEECAEDEDECEDCAFCCCEDEDBCBDEDCABCECADABCDEDCEE \
        -guard nwell -name ref_cascodes]

    # M2 A, M4 B with its source on R1, MB C
    lappend built [dum::mirror -dev nfet_01v8 -w 2 -l 8 -ratio {1 1 1} -names {2 4 B} -sources B \
        -pattern BBBBCABBBBBBBBBBBBACBBBB -guard pwell -name ref_dvgs_pair]

    # M2C A and M4C B, two 5/1 um units each
    lappend built [dum::mirror -dev nfet_01v8_lvt -w 5 -l 1 -ratio {1 1} -names {2 4} -sources AB \
        -pattern ABBA -guard pwell -name ref_ncascodes]

    lappend built [dum::mirror -dev nfet_01v8 -w 5.5 -l 3 -ratio {8} -names {{}} -pattern A \
        -guard pwell -name ref_m9]

    # R1, R2, the cascode bias RB, and R3 as its fixed part R3F below eight tapped units
    lappend built [dum::resarray -dev res_high_po_0p35 -l 72 -units 93 \
        -groups {R1:15 R2:36 RB:6 R3F:28 R3:8} -taps R3:8 -name ref_resistors]
} message]} {
    puts stderr $::errorInfo
    exit 1
}
foreach cell $built {
    puts "built $cell"
}
quit -noprompt
