# DUMAL: matched layout primitives for the sky130A 1.8 V devices, loaded inside Magic.

package require Tcl 8.6
package require json::write
package provide dumal 0.1

namespace eval dum {
    variable home [file dirname [file normalize [info script]]]
    variable outdir build/dumal

    variable mosdevices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable guardkinds {none nwell pwell}
    variable maxgroups 8
}

foreach part {kitsizes common draw record array mirror pair resarray guard} {
    source [file join $dum::home $part.tcl]
}
unset part
