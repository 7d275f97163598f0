# The primitive cells that signoff/dumal.toml signs off, as our users call them.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc dumal/cells.tcl

lappend auto_path [file dirname [file normalize [info script]]]
package require dumal
random seed 1

if {[catch {
    set built {}
    lappend built [dum::mirror -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell]
    lappend built [dum::pair -dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard pwell]
    lappend built [dum::resarray -dev res_xhigh_po_0p35 -units 24 -groups {R1 R2 R3} -dummies 2 -taps R3:8]

    # a small mirror without a ring of its own, wrapped on its bulk port
    set wrapped [dum::mirror -dev nfet_01v8 -w 2 -l 1 -ratio {1 1} -pattern ABBA]
    lappend built [dum::guard -cell $wrapped -ring pwell -tie B]

    # other flavours and small sizes, for DRC and LVS only
    lappend built [dum::mirror -dev nfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -guard pwell]
    lappend built [dum::mirror -dev pfet_01v8_lvt -w 2 -l 0.35 -ratio {1 1} -pattern ABBA -guard nwell]
    lappend built [dum::mirror -dev nfet_01v8_lvt -w 0.42 -l 0.15 -ratio {1 2} -pattern ABBA -dummies 2 -guard pwell]
} message]} {
    puts stderr $::errorInfo
    exit 1
}
foreach cell $built {
    puts "built $cell"
}
quit -noprompt
