# make classic on recorded ngspice outputs of its five sections: rows, points, decks, figures and verdicts

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot classic check.tcl]

set scratch [file join $::testroot build tests classic]
file delete -force $scratch
file mkdir $scratch
set cases [file join $::testroot tests cases classic]
set sections {tt ss ff hh ll}
set sectioncorners {tt tt ss ss ff ff hh tt ll tt}
set rownames {supply_current tc_box line_regulation idd_typical vref_level vref_window}

proc readtext {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writetext {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc recorded {section} {
    readtext [file join $::cases $section.out]
}

proc realrows {} {
    classic::rows $::testroot signoff/vref.toml $::rownames
}

# TEXT with the figure NAME of the point WHERE set to VALUE; the point and figure must exist
proc setfigure {text where name value} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "classic: point $where"]
    if {$start < 0} {
        error "setfigure: no point $where"
    }
    for {set index $start} {[lindex $lines $index] ne "classic: done"} {incr index} {
        if {[regexp "^$name =" [lindex $lines $index]]} {
            return [join [lreplace $lines $index $index "$name = $value"] \n]
        }
    }
    error "setfigure: no $name in the point $where"
}

# TEXT with the lines NEW put after the first line that matches PATTERN
proc insertafter {text pattern new} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "insertafter: no line matches $pattern"
    }
    return [join [linsert $lines [expr {$index + 1}] {*}$new] \n]
}

# the table lines of one section whose output is TEXT
proc judged {section text} {
    lassign [realrows] rows corners
    lassign [classic::points $rows $corners $section [dict get $::sectioncorners $section]] points byrow
    set path [writetext [file join $::scratch $section.out] $text]
    classic::judge $rows $section $byrow [classic::readrun $path $points]
}

proc status {lines row where} {
    foreach line $lines {
        if {[lindex $line 1] eq $row && [lindex $line 2] eq $where} {
            return [lindex $line 6]
        }
    }
    error "status: no line for $row at $where"
}

proc worstof {lines row} {
    foreach line [classic::worst [lindex [realrows] 0] $lines] {
        if {[lindex $line 1] eq $row} {
            return [list [lindex $line 0] [lindex $line 2] [lindex $line 3]]
        }
    }
    error "worstof: no worst for $row"
}

# classic.tcl whole, on the recorded outputs in FOLDER in place of ngspice; its exit code and last line
proc runclassic {folder args} {
    set ::env(CLASSIC_REPLAY) $folder
    set command [list tclsh [file join $::testroot classic classic.tcl] \
        -ngspice [list sh [file join $::cases replay.sh]] -out build/tests/classic/run {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    unset ::env(CLASSIC_REPLAY)
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# a folder of replays: every section recorded, with EDITS (section -> text) in place
proc replays {name {edits {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach section $::sections {
        writetext [file join $folder $section.out] [recorded $section]
    }
    dict for {section text} $edits {
        writetext [file join $folder $section.out] $text
    }
    return $folder
}

# rows

test rows-files {each row's limits come from the file that holds it} -body {
    lmap row [lindex [realrows] 0] {
        list [dict get $row name] [dict get $row file] \
            [expr {[dict exists $row min] ? [dict get $row min] : "-"}] \
            [expr {[dict exists $row max] ? [dict get $row max] : "-"}]
    }
} -result {{supply_current signoff/vref.limits.toml - 2.5} {tc_box signoff/vref.limits.toml - 250} {line_regulation signoff/vref.limits.toml - 10} {idd_typical signoff/vref.toml - 1.0} {vref_level signoff/vref.toml 597 633} {vref_window signoff/vref.toml 541 689}}

test rows-corners {the corners' supplies and temperatures come from the limits file} -body {
    lindex [realrows] 1
} -result {tt {vdd 1.8 temp 27} ss {vdd 1.62 temp 125} ff {vdd 1.98 temp -40}}

test points-tt {tt runs the op points of every row, the tc sweep and three line sweeps} -body {
    lassign [realrows] rows corners
    lmap point [lindex [classic::points $rows $corners tt tt] 0] {classic::where $point}
} -result {{op code=4 temp=27 vdd=1.8} {tc code=4 vdd=1.8} {line code=4 temp=-40 vlo=1.62 vhi=1.98} {line code=4 temp=27 vlo=1.62 vhi=1.98} {line code=4 temp=125 vlo=1.62 vhi=1.98} {op code=4 temp=-40 vdd=1.8} {op code=4 temp=125 vdd=1.8}}

test points-ss {ss takes its own supply where a row names none, and has no tt-only row} -body {
    lassign [realrows] rows corners
    lassign [classic::points $rows $corners ss ss] points byrow
    list [lmap point $points {classic::where $point}] [dict keys $byrow]
} -result {{{op code=4 temp=27 vdd=1.8} {tc code=4 vdd=1.62} {line code=4 temp=-40 vlo=1.62 vhi=1.98} {line code=4 temp=27 vlo=1.62 vhi=1.98} {line code=4 temp=125 vlo=1.62 vhi=1.98} {op code=4 temp=-40 vdd=1.62} {op code=4 temp=27 vdd=1.62} {op code=4 temp=125 vdd=1.62}} {supply_current tc_box line_regulation vref_window}}

test points-hh {hh takes the supply of tt, and the tt-only rows stay at the tt section} -body {
    lassign [realrows] rows corners
    lassign [classic::points $rows $corners hh tt] points byrow
    list [lmap point $points {classic::where $point}] [dict keys $byrow]
} -result {{{op code=4 temp=27 vdd=1.8} {tc code=4 vdd=1.8} {line code=4 temp=-40 vlo=1.62 vhi=1.98} {line code=4 temp=27 vlo=1.62 vhi=1.98} {line code=4 temp=125 vlo=1.62 vhi=1.98} {op code=4 temp=-40 vdd=1.8} {op code=4 temp=125 vdd=1.8}} {supply_current tc_box line_regulation vref_window}}

test points-unknown-corner {a section whose corner the limits file lacks is refused} -body {
    lassign [realrows] rows corners
    classic::points $rows $corners sf sf
} -returnCodes error -result {the section sf takes the corner sf, which the limits file does not have}

test points-unknown-key {a row that sets what the classic run cannot is refused} -body {
    classic::points [list [dict create name psr bench op figure x at {code 4 cload 5p} corners {}]] \
        [lindex [realrows] 1] tt tt
} -returnCodes error -result {the row psr sets cload, which the classic run does not}

# decks

test deck-benches {every point carries its bench's own measurement lines, in order} -body {
    lassign [realrows] rows corners
    set points [lindex [classic::points $rows $corners tt tt] 0]
    set deck [classic::deck [file join $::testroot benches] LIB tt NETLIST $points]
    set found {}
    foreach bench {op tc line} {
        set control [join [dict get [classic::benchparts [file join $::testroot benches $bench.sp]] control] \n]
        lappend found $bench [regexp -all -- [regsub -all {[][\\$*+?.(){}^|]} $control {\\&}] $deck]
    }
    lappend found lib [regexp -all -line {^\.lib LIB tt$} $deck] include [regexp -all -line {^\.include NETLIST$} $deck]
} -result {op 3 tc 1 line 3 lib 1 include 1}

test deck-refuses-models {a bench that loads its own models is refused} -body {
    set folder [file join $::scratch benches-lib]
    file mkdir $folder
    foreach bench {op tc line} {
        file copy -force [file join $::testroot benches $bench.sp] $folder
    }
    writetext [file join $folder tc.sp] [insertafter [readtext [file join $folder tc.sp]] {^tc bench} {{.lib /models tt}}]
    classic::deck $folder LIB tt NETLIST {}
} -returnCodes error -match glob -result {*tc.sp: the classic run types its own ".lib"*}

test deck-other-circuit {a bench whose circuit is not the op bench's is refused} -body {
    set folder [file join $::scratch benches-circuit]
    file mkdir $folder
    foreach bench {op tc line} {
        file copy -force [file join $::testroot benches $bench.sp] $folder
    }
    writetext [file join $folder line.sp] [string map {{vdd vdd 0 {vdd}} {vdd vdd 0 {vdd} rser 1}} [readtext [file join $folder line.sp]]]
    classic::deck $folder LIB tt NETLIST {}
} -returnCodes error -result {line.sp: its circuit is not the op bench's, so one run cannot hold both}

test deck-one-code {points at two trim codes cannot share a run} -body {
    classic::deck [file join $::testroot benches] LIB tt NETLIST \
        {{bench op code 4 temp 27 vdd 1.8} {bench op code 5 temp 27 vdd 1.8}}
} -returnCodes error -result {the points ask for codes 4, 5, and one run holds one code}

# the recorded runs

test recorded-met {every figure of the five recorded sections meets its row} -body {
    set lines {}
    foreach section $sections {
        lappend lines {*}[judged $section [recorded $section]]
    }
    list [llength $lines] [lsort -unique [lmap line $lines {lindex $line 6}]]
} -result {42 met}

# a case just past and just inside each limit

foreach {name section where figure value row expected} {
    supply-current-past ss {op code=4 temp=27 vdd=1.8} idd_ua 2.5001 supply_current MISSED
    supply-current-inside ss {op code=4 temp=27 vdd=1.8} idd_ua 2.4999 supply_current met
    idd-typical-past tt {op code=4 temp=27 vdd=1.8} idd_ua 1.0001 idd_typical MISSED
    idd-typical-inside tt {op code=4 temp=27 vdd=1.8} idd_ua 0.9999 idd_typical met
    tc-box-past ff {tc code=4 vdd=1.98} tc_ppm 250.01 tc_box MISSED
    tc-box-inside ff {tc code=4 vdd=1.98} tc_ppm 249.99 tc_box met
    line-past hh {line code=4 temp=125 vlo=1.62 vhi=1.98} reg_mv_per_v 10.001 line_regulation MISSED
    line-inside hh {line code=4 temp=125 vlo=1.62 vhi=1.98} reg_mv_per_v 9.999 line_regulation met
    level-low-past tt {op code=4 temp=27 vdd=1.8} vref_mv 596.99 vref_level MISSED
    level-low-inside tt {op code=4 temp=27 vdd=1.8} vref_mv 597.01 vref_level met
    level-high-past tt {op code=4 temp=27 vdd=1.8} vref_mv 633.01 vref_level MISSED
    level-high-inside tt {op code=4 temp=27 vdd=1.8} vref_mv 632.99 vref_level met
    window-low-past ll {op code=4 temp=-40 vdd=1.8} vref_mv 540.99 vref_window MISSED
    window-low-inside ll {op code=4 temp=-40 vdd=1.8} vref_mv 541.01 vref_window met
    window-high-past ss {op code=4 temp=125 vdd=1.62} vref_mv 689.01 vref_window MISSED
    window-high-inside ss {op code=4 temp=125 vdd=1.62} vref_mv 688.99 vref_window met
} {
    test limit-$name "$row: $figure at $value in $section" -body {
        status [judged $section [setfigure [recorded $section] $where $figure $value]] $row $where
    } -result $expected
}

# the worst of a row, with unequal figures in both orders

proc twosections {row where1 where2 figure value1 value2} {
    set lines [judged ss [setfigure [recorded ss] $where1 $figure $value1]]
    lappend lines {*}[judged ff [setfigure [recorded ff] $where2 $figure $value2]]
    worstof $lines $row
}

test worst-sections-ab {the worse section is found whichever comes first: ff worse} -body {
    twosections tc_box {tc code=4 vdd=1.62} {tc code=4 vdd=1.98} tc_ppm 120 130
} -result {ff {tc code=4 vdd=1.98} 130}

test worst-sections-ba {the worse section is found whichever comes first: ss worse} -body {
    twosections tc_box {tc code=4 vdd=1.62} {tc code=4 vdd=1.98} tc_ppm 130 120
} -result {ss {tc code=4 vdd=1.62} 130}

proc twotemperatures {cold hot} {
    set text [setfigure [recorded tt] {line code=4 temp=-40 vlo=1.62 vhi=1.98} reg_mv_per_v $cold]
    set text [setfigure $text {line code=4 temp=125 vlo=1.62 vhi=1.98} reg_mv_per_v $hot]
    set text [setfigure $text {line code=4 temp=27 vlo=1.62 vhi=1.98} reg_mv_per_v 1]
    worstof [judged tt $text] line_regulation
}

test worst-temperatures-ab {the worse temperature is found: 125 C worse} -body {
    twotemperatures 5 6
} -result {tt {line code=4 temp=125 vlo=1.62 vhi=1.98} 6}

test worst-temperatures-ba {the worse temperature is found: -40 C worse} -body {
    twotemperatures 6 5
} -result {tt {line code=4 temp=-40 vlo=1.62 vhi=1.98} 6}

# a two-sided row: the figure nearer either limit is the worst
proc twoends {cold hot} {
    set text [setfigure [recorded ss] {op code=4 temp=-40 vdd=1.62} vref_mv $cold]
    set text [setfigure $text {op code=4 temp=125 vdd=1.62} vref_mv $hot]
    worstof [judged ss $text] vref_window
}

test worst-two-sided-ab {near the top limit is worse than farther from the bottom one} -body {
    twoends 545 686
} -result {ss {op code=4 temp=125 vdd=1.62} 686}

test worst-two-sided-ba {the same figures the other way round} -body {
    twoends 686 545
} -result {ss {op code=4 temp=-40 vdd=1.62} 686}

# a row over two supplies, on figures given directly
proc twosupplies {low high} {
    set rows [list [dict create name current bench op figure idd_ua at {code 4 temp 27 vdd {1.62 1.98}} corners {} max 2.5]]
    lassign [classic::points $rows [lindex [realrows] 1] tt tt] points byrow
    set figures [dict create {op code=4 temp=27 vdd=1.62} [dict create idd_ua $low] \
        {op code=4 temp=27 vdd=1.98} [dict create idd_ua $high]]
    lrange [lindex [classic::worst $rows [classic::judge $rows tt $byrow $figures]] 0] 2 3
}

test worst-supplies-ab {the worse supply is found: 1.98 V worse} -body {
    twosupplies 0.8 0.9
} -result {{op code=4 temp=27 vdd=1.98} 0.9}

test worst-supplies-ba {the worse supply is found: 1.62 V worse} -body {
    twosupplies 0.9 0.8
} -result {{op code=4 temp=27 vdd=1.62} 0.9}

# outputs that must fail

test output-missing {a section with no output fails} -body {
    lassign [realrows] rows corners
    classic::readrun [file join $::scratch nothing.out] [lindex [classic::points $rows $corners tt tt] 0]
} -returnCodes error -match glob -result {no output *nothing.out}

test output-garbled-figure {a figure that is no number fails} -body {
    judged tt [setfigure [recorded tt] {tc code=4 vdd=1.8} tc_ppm 8x3.9]
} -returnCodes error -match glob -result {*tc_ppm in the point tc code=4 vdd=1.8 is not a number: "8x3.9"}

test output-empty-figure {a figure that ngspice could not compute fails} -body {
    judged tt [setfigure [recorded tt] {line code=4 temp=27 vlo=1.62 vhi=1.98} reg_mv_per_v {}]
} -returnCodes error -match glob -result {*reg_mv_per_v in the point line code=4 temp=27 vlo=1.62 vhi=1.98 is not a number: ""}

test output-nan {a figure that is not finite fails} -body {
    judged tt [setfigure [recorded tt] {op code=4 temp=27 vdd=1.8} idd_ua -nan]
} -returnCodes error -match glob -result {*idd_ua in the point op code=4 temp=27 vdd=1.8 is not a number: "-nan"}

test output-ngspice-error {an error that ngspice prints inside a point fails} -body {
    judged tt [insertafter [recorded tt] {^classic: point tc } {{Error: no such vector v(vref)}}]
} -returnCodes error -match glob -result {*ngspice says "Error: no such vector v(vref)"}

test output-load-error {an error while the models load fails} -body {
    judged ll [insertafter [recorded ll] {^Circuit: } {{Error on line 12 : unknown subckt}}]
} -returnCodes error -match glob -result {*ngspice says "Error on line 12 : unknown subckt"}

test output-cut {an output that ends inside a point fails} -body {
    set lines [split [recorded ff] \n]
    set at [lsearch -exact $lines {classic: point tc code=4 vdd=1.98}]
    judged ff [join [lrange $lines 0 $at+3] \n]
} -returnCodes error -match glob -result {*the output ends inside the point tc code=4 vdd=1.98}

test output-no-end {an output without its end line fails} -body {
    judged ff [string map {{classic: end of run} {}} [recorded ff]]
} -returnCodes error -match glob -result {*the run did not reach its end}

test output-point-missing {a point that the output lacks fails} -body {
    set lines [split [recorded hh] \n]
    set start [lsearch -exact $lines {classic: point op code=4 temp=125 vdd=1.8}]
    set end [lsearch -exact -start $start $lines {classic: done}]
    judged hh [join [lreplace $lines $start $end] \n]
} -returnCodes error -match glob -result {*the point op code=4 temp=125 vdd=1.8 is missing}

test output-point-unknown {a point that the section did not ask for fails} -body {
    judged hh [string map {{classic: point op code=4 temp=125 vdd=1.8} {classic: point op code=4 temp=126 vdd=1.8}} [recorded hh]]
} -returnCodes error -match glob -result {*the point op code=4 temp=126 vdd=1.8 is not one of this section's}

test output-wrong-temperature {an op point that ran at another temperature fails} -body {
    set text [recorded tt]
    set start [string first "classic: point op code=4 temp=-40 vdd=1.8" $text]
    set at [string first "Doing analysis at TEMP = -40" $text $start]
    judged tt [string replace $text $at [expr {$at + 28}] "Doing analysis at TEMP = 27.0"]
} -returnCodes error -match glob -result {*the point op code=4 temp=-40 vdd=1.8 ran at 27.0* C}

test output-unread-line {a line inside a point that the check cannot read fails} -body {
    judged tt [insertafter [recorded tt] {^classic: point op code=4 temp=125} {{idd_ua is 0.7}}]
} -returnCodes error -match glob -result {*cannot read "idd_ua is 0.7" in the point op code=4 temp=125 vdd=1.8}

# limits files that must fail

proc limitsfrom {name text {config {}}} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder signoff]
    writetext [file join $folder signoff vref.limits.toml] $text
    if {$config eq ""} {
        set config [readtext [file join $::testroot signoff vref.toml]]
    }
    writetext [file join $folder signoff vref.toml] $config
    classic::rows $folder signoff/vref.toml $::rownames
}

proc reallimits {} {
    readtext [file join $::testroot signoff vref.limits.toml]
}

test limits-missing {a configuration whose limits file is missing fails} -body {
    set folder [file join $::scratch limits-missing]
    file mkdir [file join $folder signoff]
    file copy -force [file join $::testroot signoff vref.toml] [file join $folder signoff]
    classic::rows $folder signoff/vref.toml $::rownames
} -returnCodes error -match glob -result {*signoff/vref.limits.toml: no such file}

test limits-garbled-number {a limit that is no number fails with its line} -body {
    limitsfrom garbled-number [string map {{max = 250} {max = 2.5.0}} [reallimits]]
} -returnCodes error -match glob -result {*vref.limits.toml:*: cannot read "max = 2.5.0"*}

test limits-garbled-table {an inline table that is not closed fails} -body {
    limitsfrom garbled-table [string map [list "at = \{code = 4\}" "at = \{code = 4"] [reallimits]]
} -returnCodes error -match glob -result {*vref.limits.toml:*: cannot read "at = ?code = 4"*}

test limits-garbled-line {a line that is no key, table or comment fails} -body {
    limitsfrom garbled-line [string map {{max = 10} {max 10}} [reallimits]]
} -returnCodes error -match glob -result {*cannot read "max 10": not a key, a table or a comment}

test limits-string {a limit that is a word is refused} -body {
    limitsfrom string-limit [string map {{max = 2.5} {max = "high"}} [reallimits]]
} -returnCodes error -result {signoff/vref.limits.toml: the row supply_current has max "high", which is no number}

test limits-no-limit {a row without a limit is refused} -body {
    limitsfrom no-limit [string map {{max = 250} {}} [reallimits]]
} -returnCodes error -result {signoff/vref.limits.toml: the row tc_box has no limit}

test limits-row-missing {a row that neither file holds is refused} -body {
    classic::rows $::testroot signoff/vref.toml {supply_current nokit_row}
} -returnCodes error -result {no row nokit_row in signoff/vref.toml or signoff/vref.limits.toml}

test limits-duplicate-key {a key set twice in one table fails} -body {
    limitsfrom duplicate-key [string map {{max = 2.5} "max = 2.5\nmax = 3.5"} [reallimits]]
} -returnCodes error -match glob -result {*cannot read "max = 3.5": max is set twice}

# the reader on what the other configuration writes

test toml-arrays {arrays may run over lines, end in a comma and hold comments and quoted hashes} -body {
    set path [writetext [file join $::scratch arrays.toml] \
        "cells = \[\n    \"a\", # first\n    \"b#c\",\n\]\nname = \"say \\\"hi\\\"\" # comment\n"]
    toml::readfile $path
} -result {cells {a b#c} name {say "hi"}}

test toml-dumal {the configuration of the primitives and the reference's matched leaves reads} -body {
    llength [dict get [toml::readfile [file join $::testroot signoff dumal.toml]] library cells]
} -result 14

# the whole command, with recorded outputs in place of ngspice

test command-pass {the five recorded sections pass} -body {
    runclassic [replays command-pass]
} -result {0 {classic: PASS}}

test command-miss {a figure past its limit fails the command} -body {
    runclassic [replays command-miss [dict create ss [setfigure [recorded ss] {tc code=4 vdd=1.62} tc_ppm 250.01]]]
} -result {1 {classic: FAIL}}

test command-missing-output {a section that printed nothing fails the command} -body {
    set folder [replays command-missing]
    file delete [file join $folder hh.out]
    runclassic $folder
} -result {1 {classic: FAIL}}

test command-run-fails {a run that exits non-zero fails the command} -body {
    set folder [replays command-status]
    writetext [file join $folder ll.status] 1
    runclassic $folder
} -result {1 {classic: FAIL}}

test command-no-netlist {a netlist that does not exist fails the command} -body {
    runclassic [replays command-netlist] -netlist build/tests/classic/nokit.spice
} -result {1 {classic: FAIL}}

test command-jobs {a job count that is no count fails the command} -body {
    runclassic [replays command-jobs] -jobs two
} -result {1 {classic: FAIL}}
