# loop bench: phase margin of the VGS loop, broken at M8's gate with a Tian probe.
# Run by signoff as a command bench; reads SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR,
# SIGNOFF_VDD and SIGNOFF_CODE, and prints pm_deg (the worst over every unity crossing).

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc readfile {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE lines with their + continuations joined
proc joinlines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The netlist with M8's gate net split: the instance of ref_m8 inside the vref subcircuit gets
# the new net loop_gate on its G pin, and the probe joins loop_gate to the old net.
proc splitgate {text} {
    set lines [joinlines $text]
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+vref\s}]
    if {$start < 0} {
        fail "no vref subcircuit in the netlist"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    if {$end < 0} {
        fail "the vref subcircuit has no .ends"
    }
    set found {}
    for {set i $start} {$i < $end} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] ref_m8]} {
            lappend found $i
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] instances of ref_m8 in the vref subcircuit, where the probe needs one"
    }
    set i [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $i]]
    if {[llength $words] != 6} {
        fail "the ref_m8 instance does not have the four nets D G S B"
    }
    set gate [lindex $words 2]
    lset words 2 loop_gate
    lset lines $i [join $words]
    set probe [list \
        "vloop loop_gate $gate dc 0 ac 1" \
        "iloop 0 $gate dc 0 ac 0"]
    set lines [linsert $lines $end {*}$probe]
    return [list [join $lines \n] $gate]
}

# Phase margins at every unity crossing of the loop gain in a file of frequency, real and
# imaginary parts, as {frequency margin} pairs. The phase is unwrapped from the first row.
proc margins {rows} {
    set points {}
    set previous {}
    set offset 0
    foreach {frequency real imag} $rows {
        set magnitude [expr {hypot($real, $imag)}]
        set phase [expr {atan2($imag, $real) * 180 / acos(-1)}]
        if {$previous ne ""} {
            set step [expr {$phase + $offset - [lindex $previous 2]}]
            if {$step > 180} {
                set offset [expr {$offset - 360}]
            } elseif {$step < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        set point [list $frequency $magnitude $phase]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            if {($m0 >= 1) != ($magnitude >= 1)} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set angle [expr {$p0 + $share * ($phase - $p0)}]
                lappend points [list $crossing [expr {180 + $angle}]]
            }
        }
        set previous $point
    }
    return $points
}

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CODE} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
lassign [splitgate [readfile $::env(SIGNOFF_NETLIST)]] netlist gate
writefile [file join $dir loop_cells.spice] $netlist\n

set code [expr {int($::env(SIGNOFF_CODE))}]
set bits [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]]
writefile [file join $dir loop.sp] [string map [list @HEADER@ $::env(SIGNOFF_HEADER) \
    @VDD@ $::env(SIGNOFF_VDD) @BIT0@ [lindex $bits 0] @BIT1@ [lindex $bits 1] @BIT2@ [lindex $bits 2] \
    @GATE@ $gate] {loop bench: the VGS loop broken at M8's gate (@GATE@), voltage and then current injection
.include "@HEADER@"
.include "loop_cells.spice"
vdd vdd 0 @VDD@
et0 trim0 0 vdd 0 @BIT0@
et1 trim1 0 vdd 0 @BIT1@
et2 trim2 0 vdd 0 @BIT2@
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
op
ac dec 40 1 100meg
let tv = -v(xdut.@GATE@) / v(xdut.loop_gate)
alter @v.xdut.vloop[acmag] = 0
alter @i.xdut.iloop[acmag] = 1
ac dec 40 1 100meg
let ti = -(1 + i(v.xdut.vloop)) / i(v.xdut.vloop)
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_gain tloop
echo "loop: done"
.endc
.end
}]
writefile [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"

cd $dir
if {[catch {exec ngspice -b loop.sp 2>@1} output]} {
    writefile loop.log $output
    set cause [lsearch -inline -regexp [split $output \n] {(?i)^\s*error}]
    if {$cause eq ""} {
        set cause [lindex [split [string trim $output] \n] end-1]
    }
    fail "ngspice failed: [string trim $cause]"
}
writefile loop.log $output
foreach line [split $output \n] {
    if {[regexp -nocase {^\s*error} $line]} {
        fail "ngspice: [string trim $line]"
    }
}
if {![regexp -line {^loop: done$} $output] || ![file exists loop_gain]} {
    fail "ngspice wrote no loop gain"
}

# wrdata writes frequency, real and imaginary parts a row
set rows {}
foreach line [split [string trim [readfile loop_gain]] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]
        || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 2]]} {
        fail "cannot read the line \"$line\" of loop_gain"
    }
    lappend rows {*}$words
}
if {[llength $rows] < 6} {
    fail "loop_gain has fewer than two rows"
}
set dc [expr {hypot([lindex $rows 1], [lindex $rows 2])}]
if {$dc <= 1} {
    fail "the loop gain at [lindex $rows 0] Hz is [format %.3g $dc], not above 1"
}
if {[lindex $rows 1] <= 0} {
    fail "the loop gain at [lindex $rows 0] Hz has a negative real part, so the loop is not a negative feedback loop"
}
set points [margins $rows]
if {![llength $points]} {
    fail "the loop gain never crosses 1 below [lindex $rows end-2] Hz"
}
set worst [lindex [lsort -real -index 1 $points] 0]
puts "loop_gain_db = [format %.4g [expr {20 * log10($dc)}]]"
puts "crossover_khz = [format %.6g [expr {[lindex $worst 0] / 1e3}]]"
puts "pm_deg = [format %.6g [lindex $worst 1]]"
