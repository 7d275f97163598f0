# dum::guard: refused inputs, the ring's place, ports, netlist, DRC and extraction

package require tcltest
namespace import ::tcltest::*
package require dumal
package require json
random seed 1

source [file join $::testroot tests primitives.tcl]
set scratch [file join $::testroot build tests guard]
file delete -force $scratch

# the mirrors we wrap, built once without a ring
set cells [file join $scratch cells]
dum::mirror -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -guard none -name nmirror -outdir $cells
dum::mirror -dev pfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -guard none -name pmirror -outdir $cells
set nunit [file rootname [file tail [glob -directory $cells sky130_fd_pr__nfet_01v8_*.mag]]]

# A fresh folder holding a copy of the wrapped cells
proc cellcopy {} {
    global cells
    set dir [freshdir]
    file mkdir $dir
    foreach path [glob -directory $cells *] {
        file copy $path $dir
    }
    return $dir
}

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every file of a folder with its text
proc snapshot {dir} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory $dir *]] {
        lappend files [file tail $path] [readfile $path]
    }
    return $files
}

# A refused call must leave its folder as it was
proc refusedin {dir args} {
    set before [snapshot $dir]
    if {![catch {dum::guard {*}$args -outdir $dir} message]} {
        return "built $message"
    }
    if {[snapshot $dir] ne $before} {
        return "changed the folder and said: $message"
    }
    return $message
}

proc refused {args} {
    refusedin [cellcopy] {*}$args
}

proc guarded {args} {
    set dir [cellcopy]
    set cell [dum::guard {*}$args -outdir $dir]
    return [list $dir $cell]
}

proc forget {cell} {
    if {[cellname list exists $cell] ni {0 {}}} {
        cellname delete $cell -noprompt
    }
}

# Load a saved cell with every level below it, which Magic reads from the
# working folder
proc loadfrom {dir cell} {
    set here [pwd]
    cd $dir
    try {
        load $cell -silent
        snap internal
        select top cell
        expand
        select clear
    } finally {
        cd $here
    }
}

# bounding box of a saved cell in nm
proc cellbox {dir cell} {
    loadfrom $dir $cell
    select top cell
    set box [lmap value [box values] {expr {$value * 5}}]
    select clear
    return $box
}

# nm a unit of a saved cell. Magic writes a cell whose coordinates are all
# even at half the scale, without a magscale line.
proc magunit {lines} {
    set unit 10
    if {[regexp {^magscale (\d+) (\d+)$} [lsearch -inline -glob $lines "magscale *"] -> up down]} {
        set unit [expr {10 * $up / $down}]
    }
    return $unit
}

# Ports of a saved cell in index order, each {name use class layer box_nm},
# read from the file's own top-cell labels
proc magports {dir cell} {
    set lines [split [readfile [file join $dir $cell.mag]] \n]
    set unit [magunit $lines]
    set start [lsearch -exact $lines "<< labels >>"]
    if {$start < 0} {
        error "$cell.mag has no labels"
    }
    set ports {}
    set label {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "<< *" $line]} {
            break
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            set label [list $text $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
        } elseif {[regexp {^port (\d+) \S+ (\S+) (\S+)$} $line -> index use class] && $label ne ""} {
            lassign $label text layer box
            lappend ports [list $index $text $use $class $layer $box]
            set label {}
        } else {
            error "unexpected line among the labels of $cell.mag: $line"
        }
    }
    return [lmap port [lsort -integer -index 0 $ports] {lrange $port 1 end}]
}

# names and uses of a cell's ports
proc portuses {dir cell} {
    lmap port [magports $dir $cell] {lrange $port 0 1}
}

# A flattened copy of a saved cell, loaded
proc flatcopy {dir cell} {
    loadfrom $dir $cell
    set flat ${cell}_flat
    forget $flat
    flatten $flat
    load $flat -silent
    snap internal
    return $flat
}

# DRC of a flattened copy: the error count and the rules broken
proc drcflat {dir cell} {
    set flat [flatcopy $dir $cell]
    try {
        select top cell
        drc check
        drc catchup
        set count [drc list count total]
        set rules [lsort [dict keys [drc listall why]]]
    } finally {
        forget $flat
        forget $cell
    }
    return [list $count $rules]
}

# Ports of the subcircuit Magic extracts from a flattened copy, and the
# body terminal of each device
proc extracted {dir cell} {
    set flat [flatcopy $dir $cell]
    set here [pwd]
    cd $dir
    try {
        extract no all
        extract all
        ext2spice lvs
        ext2spice
    } finally {
        cd $here
        forget $flat
        forget $cell
    }
    set ports {}
    set bodies {}
    foreach line [split [readfile [file join $dir $flat.spice]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt {set ports [lrange $fields 2 end]}
            x* {lappend bodies [lindex $fields 4]}
        }
    }
    return [list $ports [llength $bodies] [lsort -unique $bodies]]
}

# refused inputs

test cell-missing {a cell that is not in the folder is refused} -body {
    refused -cell nosuch -ring pwell -tie VSS
} -match glob -result {*there is no cell nosuch in * (nosuch.mag is missing)}

test cell-missing-folder {a folder that does not exist is refused and not made} -body {
    refusedcall dum::guard -cell nmirror -ring pwell -tie VSS
} -match glob -result {*there is no cell nmirror in * (nmirror.mag is missing)}

test cell-garbled {a file that is not a Magic layout is refused} -body {
    set dir [cellcopy]
    writefile [file join $dir nmirror.mag] "nmirror, not a layout\n"
    refusedin $dir -cell nmirror -ring pwell -tie VSS
} -match glob -result {*nmirror.mag is not a whole Magic layout, it must begin with "magic" and end with "<< end >>"}

test cell-truncated {a layout cut short is refused} -body {
    set dir [cellcopy]
    set text [readfile [file join $dir nmirror.mag]]
    writefile [file join $dir nmirror.mag] [string range $text 0 [expr {[string length $text] / 2}]]
    refusedin $dir -cell nmirror -ring pwell -tie VSS
} -match glob -result {*nmirror.mag is not a whole Magic layout*}

test cell-othertech {a layout of another technology is refused} -body {
    set dir [cellcopy]
    set text [readfile [file join $dir nmirror.mag]]
    writefile [file join $dir nmirror.mag] [string map {"tech sky130A" "tech nokit"} $text]
    refusedin $dir -cell nmirror -ring pwell -tie VSS
} -match glob -result {*nmirror.mag is drawn in "nokit", not in sky130A}

test cell-empty {a layout with nothing in it is refused} -body {
    set dir [cellcopy]
    writefile [file join $dir blank.mag] "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< end >>\n"
    refusedin $dir -cell blank -ring pwell -tie VSS
} -match glob -result {*blank is empty}

test cell-required {-cell is required} -body {
    refused -ring pwell -tie VSS
} -match glob -result {*-cell is required}

test ring-required {-ring is required} -body {
    refused -cell nmirror -tie VSS
} -match glob -result {*-ring is required}

test tie-required {-tie is required} -body {
    refused -cell nmirror -ring pwell
} -match glob -result {*-tie is required}

test ring-unknown {an unknown ring kind is refused with the known ones} -body {
    refused -cell nmirror -ring deepnwell -tie VSS
} -match glob -result {*unknown -ring kind "deepnwell", expected one of pwell, nwell}

test ring-none {the arrays' "none" is no ring kind here} -body {
    refused -cell nmirror -ring none -tie VSS
} -match glob -result {*unknown -ring kind "none", expected one of pwell, nwell}

test tie-digit {a tie net that starts with a digit is refused} -body {
    refused -cell nmirror -ring pwell -tie 0V
} -match glob -result {*-tie "0V" is not a net name*}

test tie-punctuation {a tie net with punctuation is refused} -body {
    refused -cell nmirror -ring pwell -tie VSS!
} -match glob -result {*-tie "VSS!" is not a net name*}

test tie-signal {a tie on a signal port of the cell is refused} -body {
    refused -cell nmirror -ring pwell -tie DA
} -match glob -result {*-tie DA clashes with nmirror's signal port DA (the pwell ring ties to a ground port)}

test tie-power-in-pwell {a substrate ring on the cell's power port is refused} -body {
    refused -cell pmirror -ring pwell -tie B
} -match glob -result {*-tie B clashes with pmirror's power port B (the pwell ring ties to a ground port)}

test tie-ground-in-nwell {a well ring on the cell's ground port is refused} -body {
    # the PMOS mirror with its tie port relabelled as ground
    set dir [cellcopy]
    set text [readfile [file join $dir pmirror.mag]]
    writefile [file join $dir pmirror.mag] [string map {"nsew power" "nsew ground"} $text]
    refusedin $dir -cell pmirror -ring nwell -tie B
} -match glob -result {*-tie B clashes with pmirror's ground port B (the nwell ring ties to a power port)}

test tie-case {a tie that differs from a port only in case is refused} -body {
    refused -cell nmirror -ring pwell -tie b
} -match glob -result {*-tie b differs from nmirror's ground port B only in case*}

test name-self {an output name equal to the wrapped cell is refused} -body {
    refused -cell nmirror -ring pwell -tie VSS -name nmirror
} -match glob -result {*-name nmirror names the wrapped cell itself*}

test name-bad {an output name that is no cell name is refused} -body {
    refused -cell nmirror -ring pwell -tie VSS -name 2guard
} -match glob -result {*cell name "2guard" must be a letter followed by*}

test nwell-nmos {an NMOS cell is refused a well ring} -body {
    refused -cell nmirror -ring nwell -tie VDD
} -match glob -result {*nmirror has n-type MOS diffusion (nmos, ndiff, ndiffc), which an nwell ring would put in its well}

test nwell-nmos-nested {n-type diffusion two levels down is found} -body {
    set dir [cellcopy]
    forget core
    forget nmirror
    loadfrom $dir nmirror
    cellname create core
    load core -silent
    snap internal
    box values 0 0 0 0
    getcell nmirror child 0 0 parent 0 0
    set here [pwd]
    cd $dir
    save core
    cd $here
    forget core
    refusedin $dir -cell core -ring nwell -tie VDD
} -match glob -result {*core has n-type MOS diffusion (nmos, ndiff, ndiffc)*}

test held-elsewhere {a cell that another loaded cell places is refused} -body {
    set dir [cellcopy]
    loadfrom $dir nmirror
    forget holder
    cellname create holder
    load holder -silent
    snap internal
    box values 0 0 0 0
    getcell nmirror child 0 0 parent 0 0
    try {
        refusedin $dir -cell nmirror -ring pwell -tie VSS
    } finally {
        forget holder
    }
} -match glob -result {*nmirror is placed in holder, which Magic holds*}

test option-unknown {an unknown option is refused} -body {
    refused -cell nmirror -ring pwell -tie VSS -guard pwell
} -match glob -result {*unknown option "-guard"*}

# the ring's place

set built [guarded -cell nmirror -ring pwell -tie VSS]
lassign $built ndir ncell

test files {the default name and the three files} -body {
    list $ncell [lsort [glob -directory $ndir -tails nmirror_guard*]]
} -result {nmirror_guard {nmirror_guard.mag nmirror_guard.place.json nmirror_guard.spice}}

test ring-clearance {the ring's inner edge is 300 nm off the cell and the tap 410 nm wide} -body {
    lassign [cellbox $ndir nmirror] bx1 by1 bx2 by2
    set guard [dict get [record $ndir $ncell] guard]
    lassign [dict get $guard inner_nm] ix1 iy1 ix2 iy2
    lassign [dict get $guard outer_nm] ox1 oy1 ox2 oy2
    list [expr {$bx1 - $ix1}] [expr {$by1 - $iy1}] [expr {$ix2 - $bx2}] [expr {$iy2 - $by2}] \
        [expr {$ix1 - $ox1}] [expr {$iy1 - $oy1}] [expr {$ox2 - $ix2}] [expr {$oy2 - $iy2}]
} -result {300 300 300 300 410 410 410 410}

test ring-layout {the p-tap fills the record's outer box and stops at its inner box} -body {
    set guard [dict get [record $ndir $ncell] guard]
    lassign [dict get $guard inner_nm] ix1 iy1 ix2 iy2
    set flat [flatcopy $ndir $ncell]
    try {
        set whole [dum::extent psubdiff,psubdiffcont {*}[dict get $guard outer_nm]]
        set hole [dum::extent psubdiff,psubdiffcont $ix1 $iy1 $ix2 $iy2]
        # a 5 nm strip just outside each inner edge
        set edges {}
        foreach strip [list [list [expr {$ix1 - 5}] $iy1 $ix1 $iy2] [list $ix2 $iy1 [expr {$ix2 + 5}] $iy2] \
            [list $ix1 [expr {$iy1 - 5}] $ix2 $iy1] [list $ix1 $iy2 $ix2 [expr {$iy2 + 5}]]] {
            lappend edges [expr {[dum::extent psubdiff,psubdiffcont {*}$strip] ne ""}]
        }
    } finally {
        forget $flat
        forget $ncell
    }
    list [expr {$whole eq [dict get $guard outer_nm]}] $hole $edges
} -result {1 {} {1 1 1 1}}

test nwell-cover {the n-well is one rectangle 200 nm outside the ring} -body {
    lassign [guarded -cell pmirror -ring nwell -tie VDD] dir cell
    lassign [dict get [record $dir $cell] guard outer_nm] ox1 oy1 ox2 oy2
    set lines [split [readfile [file join $dir $cell.mag]] \n]
    set unit [magunit $lines]
    set start [lsearch -exact $lines "<< nwell >>"]
    set end [lsearch -glob [lrange $lines $start+1 end] "<< *"]
    set wells {}
    foreach line [lrange $lines $start+1 $start+$end] {
        lappend wells [lmap value [lrange $line 1 end] {expr {$value * $unit}}]
    }
    set expected [list [expr {$ox1 - 200}] [expr {$oy1 - 200}] [expr {$ox2 + 200}] [expr {$oy2 + 200}]]
    list [expr {$start >= 0}] [llength $wells] [expr {[lindex $wells 0] eq $expected}]
} -result {1 1 1}

test clearance-at-limit {a kit unit whose diffusion reaches its bounding box passes DRC at 300 nm and fails at 200 nm} -body {
    forget nmirror
    lassign [guarded -cell $nunit -ring pwell -tie VSS] dir cell
    set at [drcflat $dir $cell]
    set saved $dum::guardgap
    set dum::guardgap 200
    try {
        lassign [guarded -cell $nunit -ring pwell -tie VSS] dir cell
    } finally {
        set dum::guardgap $saved
    }
    lassign [drcflat $dir $cell] errors rules
    list $at [expr {$errors > 0}] [lsearch -inline -glob $rules *diff/tap.3*]
} -result {{0 {}} 1 {Diffusion spacing < 54 (diff/tap.3)}}

# ports, netlist and record

test ports-new-tie {the cell's ports in order, then the new tie as a ground port} -body {
    list [portuses $ndir $ncell] [dict get [record $ndir $ncell] ports]
} -result {{{DA signal} {DB signal} {G signal} {S signal} {B ground} {VSS ground}} {DA DB G S B VSS}}

test ports-own-tie {a tie on the cell's own ground port adds no port} -body {
    lassign [guarded -cell nmirror -ring pwell -tie B] dir cell
    list [portuses $dir $cell] [dict get [record $dir $cell] ports]
} -result {{{DA signal} {DB signal} {G signal} {S signal} {B ground}} {DA DB G S B}}

test ports-own-power {an n-well ring on the cell's own power port adds no port} -body {
    lassign [guarded -cell pmirror -ring nwell -tie B] dir cell
    portuses $dir $cell
} -result {{DA signal} {DB signal} {G signal} {S signal} {B power}}

test ports-new-power {a new n-well tie is a power port on the ring's metal1} -body {
    lassign [guarded -cell pmirror -ring nwell -tie VDD] dir cell
    lindex [magports $dir $cell] end
} -match glob -result {VDD power bidirectional metal1 *}

test ports-copied {every port keeps its class, layer and box of the wrapped cell} -body {
    set wrapped [magports $ndir nmirror]
    expr {[lrange [magports $ndir $ncell] 0 end-1] eq $wrapped}
} -result 1

test ports-on-paint {every port label of the top cell lies on top-cell paint of its layer} -body {
    # the wrapped cell stays unexpanded, so only top-cell paint is selected
    set here [pwd]
    cd $ndir
    load $ncell -silent
    cd $here
    snap internal
    set missing {}
    try {
        foreach port [magports $ndir $ncell] {
            lassign $port name use class layer box
            lassign $box x1 y1 x2 y2
            lassign [dum::extent $layer {*}$box] px1 py1 px2 py2
            if {$px1 eq "" || $px1 > $x1 || $py1 > $y1 || $px2 < $x2 || $py2 < $y2} {
                lappend missing $name
            }
        }
    } finally {
        forget $ncell
    }
    set missing
} -result {}

test netlist {the subcircuit of the NMOS mirror with a new tie} -body {
    readfile [file join $ndir $ncell.spice]
} -result {* nmirror_guard, written by dum::guard
.subckt nmirror_guard DA DB G S B VSS
xnmirror DA DB G S B nmirror
.ends nmirror_guard
}

test netlist-own-tie {the subcircuit keeps the cell's ports when the tie is one of them} -body {
    lassign [guarded -cell nmirror -ring pwell -tie B -name tied] dir cell
    readfile [file join $dir $cell.spice]
} -result {* tied, written by dum::guard
.subckt tied DA DB G S B
xnmirror DA DB G S B nmirror
.ends tied
}

test record {the record names the primitive, the wrapped cell and the ring} -body {
    set record [record $ndir $ncell]
    set guard [dict get $record guard]
    list [dict get $record cell] [dict get $record primitive] [dict get $record wrapped] \
        [dict get $record slots] [dict get $guard kind] [dict get $guard tie] \
        [llength [dict get $guard outer_nm]] [llength [dict get $guard inner_nm]]
} -result {nmirror_guard guard nmirror {} pwell VSS 4 4}

test record-integers {the record's boxes are integer nm on the 5 nm grid} -body {
    set guard [dict get [record $ndir $ncell] guard]
    set bad {}
    foreach value [concat [dict get $guard outer_nm] [dict get $guard inner_nm]] {
        if {![string is integer -strict $value] || $value % 5 != 0} {
            lappend bad $value
        }
    }
    set bad
} -result {}

test wrapped-unchanged {the wrapped cell and its units are left as they were} -body {
    set dir [cellcopy]
    set before [snapshot $dir]
    dum::guard -cell nmirror -ring pwell -tie B -outdir $dir
    dum::guard -cell nmirror -ring pwell -tie VSS -name again -outdir $dir
    set after [snapshot $dir]
    set changed {}
    set added {}
    dict for {file text} $after {
        if {![dict exists $before $file]} {
            lappend added $file
        } elseif {[dict get $before $file] ne $text} {
            lappend changed $file
        }
    }
    list $changed [lsort $added]
} -result {{} {again.mag again.place.json again.spice nmirror_guard.mag nmirror_guard.place.json nmirror_guard.spice}}

test rebuild-after {the wrapped mirror builds again in the same session with its five ports} -body {
    set dir [cellcopy]
    dum::guard -cell nmirror -ring pwell -tie B -outdir $dir
    dum::mirror -dev nfet_01v8 -w 1 -l 0.5 -ratio {1 1} -pattern ABBA -guard none -name nmirror -outdir $dir
    portuses $dir nmirror
} -result {{DA signal} {DB signal} {G signal} {S signal} {B ground}}

# the arrays' tie port

test array-tie-use {an NMOS array's tie is a ground port and a PMOS array's a power port} -body {
    list [portuses $cells nmirror] [portuses $cells pmirror]
} -result {{{DA signal} {DB signal} {G signal} {S signal} {B ground}} {{DA signal} {DB signal} {G signal} {S signal} {B power}}}

# DRC and extraction

test drc-pwell {no DRC error in the NMOS mirror with a new substrate tie} -body {
    drcflat $ndir $ncell
} -result {0 {}}

test drc-pwell-strap {no DRC error with the ring strapped to the mirror's B} -body {
    lassign [guarded -cell nmirror -ring pwell -tie B] dir cell
    drcflat $dir $cell
} -result {0 {}}

test drc-nwell {no DRC error in the PMOS mirror with a new well tie} -body {
    lassign [guarded -cell pmirror -ring nwell -tie VDD] dir cell
    drcflat $dir $cell
} -result {0 {}}

test drc-nwell-strap {no DRC error with the n-well ring strapped to the mirror's B} -body {
    lassign [guarded -cell pmirror -ring nwell -tie B] dir cell
    drcflat $dir $cell
} -result {0 {}}

test drc-pwell-around-nwell {no DRC error with a substrate ring around the PMOS mirror's well} -body {
    lassign [guarded -cell pmirror -ring pwell -tie VSS] dir cell
    drcflat $dir $cell
} -result {0 {}}

test extract-own-tie {every body of the mirror built without a ring extracts on B} -body {
    lassign [guarded -cell nmirror -ring pwell -tie B] dir cell
    extracted $dir $cell
} -result {{DA DB G S B} 6 B}

test extract-new-tie {with a new tie every body extracts on VSS} -body {
    extracted $ndir $ncell
} -result {{DA DB G S B VSS} 6 VSS}

test extract-nwell {every PMOS body extracts on the n-well ring's VDD} -body {
    lassign [guarded -cell pmirror -ring nwell -tie VDD] dir cell
    extracted $dir $cell
} -result {{DA DB G S B VDD} 6 VDD}

