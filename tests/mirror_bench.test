# The mirror bench's measurement, run on a stand-in cell of known gains

package require tcltest
namespace import ::tcltest::*

set bench [file join $::testroot benches mirror.sp]
set standin [file join $::testroot tests cases mirror_standin.spice]
set scratch [file join $::testroot build tests mirror_bench]
file mkdir $scratch

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The deck as signoff would give it, with vdd set and the stand-in included
proc runbench {gainb gainc {withcell 1}} {
    global bench standin scratch
    set lines [split [readfile $bench] \n]
    set extra [list ".param vdd=1.8 gainb=$gainb gainc=$gainc"]
    if {$withcell} {
        lappend extra ".include $standin"
    }
    set deck [join [linsert $lines 1 {*}$extra] \n]
    set path [file join $scratch deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        return "ngspice failed"
    }
    set figures {}
    foreach name {ratio_err_pct ratio_dev_pct} {
        if {[regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
            dict set figures $name [format %.4f $value]
        }
    }
    return $figures
}

test exact {equal currents give no error} -body {
    runbench 1 1
} -result {ratio_err_pct 0.0000 ratio_dev_pct 0.0000}

test worst-b {B off by more than C, the worst is B's} -body {
    runbench 1.02 0.99
} -result {ratio_err_pct 2.0000 ratio_dev_pct 2.0000}

test worst-c {C off by more than B, the worst is C's} -body {
    runbench 0.99 1.02
} -result {ratio_err_pct 2.0000 ratio_dev_pct -1.0000}

test past-limit {an output 1.01 times its ratio reads just past the 1 % row} -body {
    dict get [runbench 1 1.0101] ratio_err_pct
} -result 1.0100

test sense {a low B reads negative in ratio_dev_pct} -body {
    dict get [runbench 0.97 1] ratio_dev_pct
} -result -3.0000

test missing-cell {without the cell the run fails and prints no figure} -body {
    runbench 1 1 0
} -match regexp -result {^(ngspice failed|)$}
