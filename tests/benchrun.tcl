# Runs a bench deck as signoff would give it, on a stand-in cell, and reads its figures

source [file join $::testroot tests primitives.tcl]

# params go on a .param line after the title; without the stand-in the deck
# has no cell and must fail
proc runbench {deck standin params names {withcell 1}} {
    set scratch [file join $::testroot build tests [file rootname [file tail $deck]]_bench]
    file mkdir $scratch
    set lines [split [readfile [file join $::testroot benches $deck]] \n]
    set extra [list ".param vdd=1.8 $params"]
    if {$withcell} {
        lappend extra ".include [file join $::testroot tests cases $standin]"
    }
    set path [file join $scratch deck.sp]
    set channel [open $path w]
    puts $channel [join [linsert $lines 1 {*}$extra] \n]
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        return "ngspice failed"
    }
    set figures {}
    foreach name $names {
        if {[regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
            dict set figures $name [format %.4f $value]
        }
    }
    return $figures
}
