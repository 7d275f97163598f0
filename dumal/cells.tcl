# The primitive cells that signoff/dumal.toml signs off, as our users call them.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc dumal/cells.tcl

lappend auto_path [file dirname [file normalize [info script]]]
package require dumal
random seed 1

if {[catch {
    dum::mirror -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell
} message]} {
    puts stderr $::errorInfo
    exit 1
}
puts "built $message"
quit -noprompt
