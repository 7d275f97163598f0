# Second simulations of make classic: its tt deck on the continuous models against signoff sim,
# and one resistor unit of each poly through its library loading against the classic model cards

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot classic check.tcl]

set scratch [file join $::testroot build tests classic_sim]
file delete -force $scratch
file mkdir $scratch
set rownames {supply_current tc_box line_regulation idd_typical vref_level vref_window}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech]
set classiclibrary [file join $kit ngspice sky130.lib.spice]
set continuouslibrary [file join $kit combined sky130.lib.spice]

proc runfolder {folder} {
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder} output]} {
        error "ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    return $output
}

# the rows' figures at tt from signoff sim, as row -> list of {conditions value}
proc signofffigures {} {
    set figures {}
    foreach bench {op tc line} {
        set status [catch {exec signoff sim signoff/vref.toml $bench --schematic --corner tt --samples 0 2>@1} output]
        set csv [file join $::testroot build signoff vref.sim.$bench spec values.csv]
        if {![file readable $csv]} {
            error "signoff sim $bench wrote no values.csv: [lindex [split $output \n] end]"
        }
        set channel [open $csv]
        set lines [lrange [split [string trim [read $channel]] \n] 1 end]
        close $channel
        foreach line $lines {
            if {![regexp {^(\w+),"?tt ([^,"]*)"?,([^,]+),} $line -> row where value]} {
                continue
            }
            if {$row ni $::rownames} {
                continue
            }
            dict lappend figures $row [list [split $where] $value]
        }
    }
    return $figures
}

# the same rows' figures from the tt deck of make classic on LIBRARY, as row -> list of {conditions value}
proc deckfigures {library name} {
    lassign [classic::rows $::testroot signoff/vref.toml $::rownames] rows corners
    lassign [classic::points $rows $corners tt tt] points byrow
    set netlist [file join $::testroot build ref vref.spice]
    if {![file readable $netlist]} {
        error "no $netlist: run make ref first"
    }
    set folder [file join $::scratch $name]
    classic::prepare $folder [classic::deck [file join $::testroot benches] $library tt $netlist $points]
    set channel [open [file join $folder run.out] w]
    puts -nonewline $channel [runfolder $folder]
    close $channel
    set figures [classic::readrun [file join $folder run.out] $points]
    set result {}
    foreach line [classic::judge $rows tt $byrow $figures] {
        lassign $line section row where value
        dict lappend result $row [list [lrange [split $where] 1 end] $value]
    }
    return $result
}

# every signoff figure against the deck's at the same conditions: row, conditions,
# both values and the difference in per cent
proc compare {signoff deck} {
    set pairs {}
    dict for {row entries} $signoff {
        foreach entry $entries {
            lassign $entry conditions value
            set matches {}
            foreach candidate [expr {[dict exists $deck $row] ? [dict get $deck $row] : {}}] {
                if {[llength [lmap condition $conditions {expr {$condition in [lindex $candidate 0] ? [continue] : 1}}]] == 0} {
                    lappend matches [lindex $candidate 1]
                }
            }
            if {[llength $matches] != 1} {
                error "$row at $conditions: [llength $matches] figures of the deck match"
            }
            set mine [lindex $matches 0]
            lappend pairs [list $row $conditions $value $mine [expr {100.0 * ($mine - $value) / $value}]]
        }
    }
    return $pairs
}

test continuous-tt {the classic deck on the continuous tt models gives signoff sim's figures within 0.1 %} -body {
    set pairs [compare [signofffigures] [deckfigures $continuouslibrary continuous]]
    foreach pair $pairs {
        puts [format "classic_sim: %-16s %-36s signoff %-10s deck %-10s %+.4f %%" {*}[lrange $pair 0 3] [lindex $pair 4]]
    }
    list [llength $pairs] [lmap pair $pairs {expr {abs([lindex $pair 4]) <= 0.1 ? [continue] : $pair}}]
} -result {10 {}}

# One 0.35/10 um unit of each poly at 0.1 V, at -40, 27 and 125 C, through LIBRARY's tt section
proc units {library name} {
    set lines [list "resistor units: 0.35/10 um high and xhigh poly" [classic::libline $library tt] \
        "vhigh high 0 0.1" "xhigh high 0 0 sky130_fd_pr__res_high_po_0p35 l=10" \
        "vxhigh xhigh 0 0.1" "xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10" \
        .control {set num_threads=1}]
    foreach temp {-40 27 125} {
        lappend lines "set temp = $temp" op \
            "let rhigh = -0.1 / i(vhigh)" "let rxhigh = -0.1 / i(vxhigh)" \
            "echo \"high_$temp = \$&rhigh\"" "echo \"xhigh_$temp = \$&rxhigh\""
    }
    lappend lines .endc .end
    set folder [file join $::scratch $name]
    classic::prepare $folder [join $lines \n]\n
    set output [runfolder $folder]
    if {[regexp -line -nocase {^\s*error.*$} $output line]} {
        error "$name: ngspice says \"$line\""
    }
    set values {}
    foreach poly {high xhigh} {
        foreach temp {-40 27 125} {
            if {![regexp -line "^${poly}_$temp = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
                error "$name: no figure ${poly}_$temp"
            }
            dict set values $poly $temp $value
        }
    }
    return $values
}

# Values at 0.1 V worked out from the classic model cards of the two units, typical resistors.
# The bodies carry tc1 and tc2 about the circuit's TNOM of 27 C, and the high poly
# end's voltage coefficients scale with (1 + tc1_voltco (T - 30)). The card writes the
# end's terms with pow(), which in ngspice takes the magnitude of its base, so the
# cubic term adds although its base is negative.
proc cardhigh {temp} {
    set v 0.1
    set l 10.0
    set x [expr {min($v - 1.7, 0.3)}]
    set scale [expr {(1 - 7.1e-3 * ($temp - 30)) / sqrt($l)}]
    set end [expr {589.99 * (1 + $x * -2.02e-2 * $scale + abs($x) ** 2 * 1.55e-1 * $scale + abs($x) ** 3 * 4.61e-2 * $scale)}]
    set body [expr {$l * 1112.41 * (1 + $v * -8.46e-3 + $v ** 2 * 1.97e-3 + $v ** 3 * 3.30e-5)}]
    set dt [expr {$temp - 27.0}]
    return [expr {$end + $body * (1 + 0.514e-3 * $dt + 0.122e-5 * $dt ** 2)}]
}

proc cardxhigh {temp} {
    set v 0.1
    set w 0.35
    set l 10.0
    set rise [expr {1 - exp(-$v)}]
    set contact [expr {-46.62 / ($w * $w) + 331.73 / $w + 20.576}]
    set end [expr {$contact * (1 + -2.02e-2 * $rise + 1.55e-1 * $rise ** 2 + 4.61e-2 * $rise ** 3)}]
    set body [expr {$l * 2000.0 / $w * (1 + $v * -1.00e-3 + $v ** 2 / ($l * $l) * -1.00e-4)}]
    set dt [expr {$temp - 27.0}]
    return [expr {$end + $body * (1 - 1.47e-3 * $dt + 2.7e-6 * $dt ** 2)}]
}

test units-classic {both units through make classic's library loading give the classic cards' values within 2 %} -body {
    set values [units $classiclibrary classic_units]
    set off {}
    foreach poly {high xhigh} {
        foreach temp {-40 27 125} {
            set card [card$poly $temp]
            set simulated [dict get $values $poly $temp]
            set error [expr {100.0 * ($simulated - $card) / $card}]
            puts [format "classic_sim: %-5s poly at %4d C: classic %9.1f ohm, card %9.1f ohm, %+.3f %%" $poly $temp $simulated $card $error]
            if {abs($error) > 2} {
                lappend off "$poly $temp C $error %"
            }
        }
    }
    set off
} -result {}

test units-continuous-xhigh {the xhigh unit under the continuous models, with a line if it ever shows a coefficient} -body {
    set values [units $continuouslibrary continuous_units]
    set cold [dict get $values xhigh -40]
    set room [dict get $values xhigh 27]
    set hot [dict get $values xhigh 125]
    set coefficient [expr {($hot - $cold) / ($room * 165.0)}]
    puts [format "classic_sim: continuous xhigh unit %.1f, %.1f and %.1f ohm at -40, 27 and 125 C, %.3g /K" $cold $room $hot $coefficient]
    if {abs($coefficient) > 1e-4} {
        puts "classic_sim: THE CONTINUOUS XHIGH UNIT NOW SHOWS A TEMPERATURE COEFFICIENT ([format %.3g $coefficient] /K); finding R18 of the design review may no longer hold"
    }
    expr {$room > 0}
} -result 1
