# Mismatch of the matched groups of the reference, fixed-seed Monte Carlo of each leaf against Pelgrom
# usage: tclsh doc/vref/mismatch.tcl SCRATCH ?SAMPLES?   (after make ref; SAMPLES defaults to 200)

source [file join [file dirname [file normalize [info script]]] crosscheck_spread.tcl]

namespace eval mismatch {
    variable here [file dirname [file normalize [info script]]]
    variable netlist [file join [file dirname [file dirname $here]] build ref vref.spice]

    # MC/Pelgrom must lie inside 1/1.4 to 1.4
    variable band 1.4

    # bench -> deck, its .param line as {name figure-of-the-operating-point}, printed figures
    variable benches {
        ptat {mismatch_ptat.sp {idiode id_m3} {ratio_sigma_pct}}
        loop {mismatch_loop.sp {idiode id_m6} {ratio_sigma_pct}}
        pair {mismatch_pair.sp {id2 id_m2 id4 id_m4} {dvgs_sigma_mv}}
        res {mismatch_res.sp {ir1 i_r1 ir2 i_r2 ir3 i_r3} {r1_r3_sigma_pct r2_r3_sigma_pct}}
    }

    # pair -> bench, figure, leaf, group against group, how the threshold reaches the figure
    variable pairs {
        m11_m3 {ptat ratio_sigma_pct ref_ptat_mirror {M11 9 M3 5} current}
        m10_m6 {loop ratio_sigma_pct ref_loop_mirror {M10 7 M6 4} current}
        m4_m2 {pair dvgs_sigma_mv ref_dvgs_pair {M4 20 M2 2} source}
        r1_r3 {res r1_r3_sigma_pct ref_resistors {R1 15 R3 33} resistor}
        r2_r3 {res r2_r3_sigma_pct ref_resistors {R2 36 R3 33} resistor}
    }

    variable opfigures {
        id_m3 id_m11 id_m6 id_m10 gm_id_m3 gm_id_m11 gm_id_m6 gm_id_m10
        id_m2 id_m4 source_gain_m4 i_r1 i_r2 i_r3 rbody rhead
    }
}

proc mismatch::neednetlist {netlist} {
    if {![file readable $netlist]} {
        error "no $netlist: run make ref first"
    }
}

# Every NAME must be printed once as NAME = NUMBER, with a finite number.
proc mismatch::figures {deck output names} {
    set number {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (.*)\$" $output]
        if {[llength $values] == 0} {
            error "$deck: $name is missing from the output"
        }
        if {[llength $values] > 2} {
            error "$deck: $name is printed [expr {[llength $values] / 2}] times"
        }
        set value [string trim [lindex $values 1]]
        if {![regexp $number $value] || abs(double($value)) == Inf} {
            error "$deck: $name is not a number: \"$value\""
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Units, W and L of one group of a leaf, from its instances X<GROUP>_<n>.
# R3 at code 4 is R3F and the first five tapped units, all of one unit size.
proc mismatch::group {netlist leaf group} {
    set cells [crossspread::cells $netlist]
    if {![dict exists $cells $leaf]} {
        error "$netlist: no subcircuit $leaf"
    }
    if {$group eq "R3"} {
        set pattern {^XR3F_\d+\s|^XR3_[1-5]\s}
    } else {
        set pattern "^X${group}_\\d+\\s"
    }
    set lines [lsearch -all -inline -regexp [dict get $cells $leaf] $pattern]
    if {[llength $lines] == 0} {
        error "$netlist: no units of $group in $leaf"
    }
    set sizes [lsort -unique [lmap line $lines {
        set model [lindex [regexp -inline {sky130_fd_pr__\S+} $line] 0]
        regexp {\mL=(\S+)} $line -> l
        if {![regexp {\mW=(\S+)} $line -> w]} {
            regexp {res_\w+_po_(\d+)p(\d+)} $model -> whole fraction
            set w $whole.$fraction
        }
        list $model $w $l
    }]]
    if {[llength $sizes] != 1} {
        error "$netlist: the units of $group in $leaf differ: $sizes"
    }
    return [list [llength $lines] {*}[lindex $sizes 0]]
}

# The deck's text with the netlist, the bias currents and the sample count put in.
proc mismatch::edit {deck text edits} {
    set lines [split $text \n]
    foreach {pattern line} $edits {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "$deck: wants exactly one line matching \"$pattern\" and found [llength $found]"
        }
        set lines [lreplace $lines $found $found $line]
    }
    return [join $lines \n]
}

proc mismatch::operating {scratch {netlist {}}} {
    variable here
    variable opfigures
    if {$netlist eq ""} {
        set netlist $mismatch::netlist
    }
    neednetlist $netlist
    set text [edit mismatch_op.sp [crossspread::readtext [file join $here mismatch_op.sp]] \
        [list {^\.include } ".include [file normalize $netlist]"]]
    return [figures mismatch_op.sp [crossrun $scratch mismatch_op.sp $text] $opfigures]
}

# Runs one bench at the currents of OPERATING and returns its figures.
proc mismatch::montecarlo {scratch bench samples operating {netlist {}}} {
    variable here
    variable benches
    if {$netlist eq ""} {
        set netlist $mismatch::netlist
    }
    neednetlist $netlist
    lassign [dict get $benches $bench] deck params names
    set values [lmap {name figure} $params {
        format %s=%.6g $name [dict get $operating $figure]
    }]
    set text [edit $deck [crossspread::readtext [file join $here $deck]] [list \
        {^\.include } ".include [file normalize $netlist]" \
        {^\.param vdd=} ".param vdd=1.8 [join $values]" \
        {^let samples = } "let samples = $samples"]]
    set figures [figures $deck [crossrun $scratch $deck $text] [list samples {*}$names]]
    if {[dict get $figures samples] != $samples} {
        error "$deck: ran [format %g [dict get $figures samples]] samples, not $samples"
    }
    return $figures
}

# One unit's sigma: threshold (V) of a transistor, relative resistance of a resistor unit.
proc mismatch::unitsigma {model w l operating} {
    if {[string match *fet* $model]} {
        set name [regsub {^sky130_fd_pr__} $model {}]
        return [expr {[crossspread::coefficient vth0_sky130_fd_pr__$name] / sqrt($w * $l) \
            * [crossspread::scaling $model $w $l]}]
    }
    set rbody [dict get $operating rbody]
    set rhead [dict get $operating rhead]
    set body [expr {$rbody * [crossspread::coefficient sky130_fd_pr__res_high_po] / sqrt($w * $l)}]
    set head [expr {$rhead * [crossspread::coefficient sky130_fd_pr__res_generic_po_head] / sqrt($w)}]
    return [expr {hypot($body, $head) / ($rbody + $rhead)}]
}

# The Pelgrom estimate of a pair as a dict: units, w, l, model, unit sigma and the estimate in
# the bench's own unit (% for ratios, mV for the pair).
proc mismatch::pelgrom {pair operating {netlist {}}} {
    variable pairs
    if {$netlist eq ""} {
        set netlist $mismatch::netlist
    }
    neednetlist $netlist
    lassign [dict get $pairs $pair] bench figure leaf groups transfer
    set variance 0.0
    set counts {}
    foreach {group expected} $groups {
        lassign [group $netlist $leaf $group] units model w l
        if {$units != $expected} {
            error "$netlist: $group in $leaf has $units units, the bench expects $expected"
        }
        lappend counts $units
        set sigma [unitsigma $model $w $l $operating]
        switch -- $transfer {
            current {set gain [expr {[dict get $operating gm_id_[string tolower $group]] * 100}]}
            source {set gain [expr {[dict get $operating source_gain_m4] * 1e3}]}
            resistor {set gain 100.0}
        }
        set variance [expr {$variance + ($gain * $sigma) ** 2 / $units}]
    }
    return [dict create units $counts model $model w $w l $l unitsigma $sigma \
        estimate [expr {sqrt($variance)}]]
}

# MC over Pelgrom, and an error outside the band
proc mismatch::judge {pair montecarlo estimate} {
    variable band
    set ratio [expr {$montecarlo / $estimate}]
    if {$ratio > $band || $ratio < 1.0 / $band} {
        error [format "%s: Monte Carlo %.4g against Pelgrom %.4g, ratio %.3f outside %.3f to %.3f" \
            $pair $montecarlo $estimate $ratio [expr {1.0 / $band}] $band]
    }
    return $ratio
}

# Every pair as a list of {pair units unit_um2 unit_sigma pelgrom montecarlo ratio}
proc mismatch::compare {scratch samples {netlist {}}} {
    variable pairs
    set operating [operating [file join $scratch op] $netlist]
    set runs {}
    set rows {}
    dict for {pair entry} $pairs {
        lassign $entry bench figure
        if {![dict exists $runs $bench]} {
            dict set runs $bench [montecarlo [file join $scratch $bench] $bench $samples $operating $netlist]
        }
        set estimate [pelgrom $pair $operating $netlist]
        set measured [dict get $runs $bench $figure]
        lappend rows [list $pair [join [dict get $estimate units] /] \
            [expr {[dict get $estimate w] * [dict get $estimate l]}] [dict get $estimate unitsigma] \
            [dict get $estimate estimate] $measured [expr {$measured / [dict get $estimate estimate]}]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh doc/vref/mismatch.tcl SCRATCH ?SAMPLES?"
        exit 1
    }
    lassign $argv scratch samples
    if {$samples eq ""} {
        set samples 200
    }
    set rows [mismatch::compare [file normalize $scratch] $samples]
    puts [format "%-8s %6s %9s %11s %9s %11s %6s" pair units unit_um2 unit_sigma pelgrom monte_carlo ratio]
    foreach row $rows {
        puts [format "%-8s %6s %9.2f %11.4g %9.4f %11.4f %6.3f" {*}$row]
    }
    puts "samples $samples, pelgrom and monte_carlo in % (ratios) or mV (m4_m2)"
}
