# The reference's loop bench, run on stand-in loops of known gain and once on the schematic against a step response

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

set scratch [file join $::testroot build tests loop_bench]
set figures {loop_gain_db crossover_khz pm_deg}

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Parameters of loop_standin.spice. The loop gain is gain at low frequency with its first pole at
# f1, the zeros fz1 and fz2 and the poles f3 and f4 cancel unless moved, and the gate net is driven
# through rdrive with its pole at f2, before M8's input resistance rin loads it. Hz and ohm.
proc standin {args} {
    return [dict merge {
        gain 400 f1 100 f2 100e3 fz1 1e6 fz2 2e6 f3 1e6 f4 2e6 rdrive 1e3 rin 1e9
    } $args]
}

# Runs the bench from the repository root as signoff does, in a fresh folder with a header of
# .temp 27 and the given parameters. -without NAME leaves one variable out. Returns the exit
# status, the output and the error output.
proc runloop {netlist params args} {
    set dir [freshdir]
    file delete -force $dir
    file mkdir $dir
    set header [file join $dir header.spice]
    set lines [lmap {name value} $params {string cat $name = $value}]
    writefile $header ".temp 27\n.param [join $lines]\n"
    set variables [dict create \
        SIGNOFF_NETLIST [file join $::testroot tests cases $netlist] \
        SIGNOFF_HEADER $header SIGNOFF_DIR $dir SIGNOFF_VDD 1.8 SIGNOFF_CODE 4]
    foreach {option name} $args {
        if {$option ne "-without"} {
            error "runloop: unknown option $option"
        }
        dict unset variables $name
    }

    # the test's own environment must not fill a variable left out
    set command [list env]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CODE} {
        lappend command -u $name
    }
    dict for {name value} $variables {
        lappend command $name=$value
    }
    lappend command tclsh [file join $::testroot benches loop.tcl]

    set here [pwd]
    cd $::testroot
    try {
        set status 0
        if {[catch {exec {*}$command > [file join $dir stdout] 2> [file join $dir stderr]} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "loop.tcl did not run: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    return [list $status [readfile [file join $dir stdout]] [readfile [file join $dir stderr]]]
}

proc loop {args} {
    lassign [runloop loop_standin.spice [standin {*}$args]] status output message
    if {$status} {
        error "loop.tcl exited with status $status: [string trim $message]"
    }
    return [benchfigures loop.tcl $output $::figures]
}

# the bench's message when it refuses, which must come without a pm_deg
proc refusal {netlist args} {
    set params {}
    set options {}
    foreach {name value} $args {
        if {$name eq "-without"} {
            lappend options $name $value
        } else {
            lappend params $name $value
        }
    }
    lassign [runloop $netlist [standin {*}$params] {*}$options] status output message
    if {$status == 0} {
        return "accepted: [string trim $output]"
    }
    if {[regexp -line {^pm_deg} $output]} {
        return "exited with status $status after printing pm_deg"
    }
    return [string trim $message]
}

# Unity crossings of the stand-in's loop gain from 1 Hz to 10 MHz, as {kHz margin} pairs. The
# gain and the gate pole carry the divider of rdrive and rin. Each crossing is bracketed on a
# grid of 400 points a decade and bisected 60 times in log frequency.
proc handcrossings {args} {
    set values [standin {*}$args]
    dict with values {}
    set load [expr {double($rin) / ($rin + $rdrive)}]
    set gain [expr {$gain * $load}]
    set poles [list $f1 [expr {$f2 / $load}] $f3 $f4]
    set zeros [list $fz1 $fz2]

    set crossings {}
    set previous {}
    for {set i 0} {$i <= 2800} {incr i} {
        set frequency [expr {10 ** ($i / 400.0)}]
        set above [expr {[handgain $gain $poles $zeros $frequency] >= 1}]
        if {$previous ne "" && $above != [lindex $previous 1]} {
            set low [lindex $previous 0]
            set high $frequency
            for {set k 0} {$k < 60} {incr k} {
                set middle [expr {sqrt($low * $high)}]
                if {([handgain $gain $poles $zeros $middle] >= 1) == $above} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set phase 0
            foreach pole $poles {
                set phase [expr {$phase - atan($middle / $pole)}]
            }
            foreach zero $zeros {
                set phase [expr {$phase + atan($middle / $zero)}]
            }
            lappend crossings [list [expr {$middle / 1e3}] [expr {180 + $phase * 180 / acos(-1)}]]
        }
        set previous [list $frequency $above]
    }
    return $crossings
}

proc handgain {gain poles zeros frequency} {
    foreach pole $poles {
        set gain [expr {$gain / hypot(1, $frequency / $pole)}]
    }
    foreach zero $zeros {
        set gain [expr {$gain * hypot(1, $frequency / $zero)}]
    }
    return $gain
}

proc handworst {args} {
    return [lindex [lsort -real -index 1 [handcrossings {*}$args]] 0]
}

# the bench against the worst crossing worked out in closed form: margin to 2 degrees, frequency to 2 %
proc agrees {args} {
    set bench [loop {*}$args]
    lassign [handworst {*}$args] khz margin
    if {abs([dict get $bench pm_deg] - $margin) < 2 && abs([dict get $bench crossover_khz] / $khz - 1) < 0.02} {
        return agrees
    }
    return [format "bench %s deg at %s kHz, hand %.2f deg at %.2f kHz" \
        [dict get $bench pm_deg] [dict get $bench crossover_khz] $margin $khz]
}

# which of the crossings worked out in closed form is the worst
proc worstplace {args} {
    set crossings [handcrossings {*}$args]
    set worst [lsearch -exact $crossings [handworst {*}$args]]
    return [list [llength $crossings] [expr {$worst == 0 ? "first" : $worst == [llength $crossings] - 1 ? "last" : "middle"}]]
}

# a signoff sim of the schematic at tt and 27 C in its own folder; returns its run folders
proc signoffsim {bench} {
    global scratch
    set out [file join $scratch $bench]
    set here [pwd]
    cd $::testroot
    try {
        exec signoff sim signoff/vref.toml $bench --schematic --corner tt --at temp=27 \
            --samples 0 -j 1 --out $out 2>@1
    } finally {
        cd $here
    }
    return [lsort [glob -nocomplain -type d -directory [file join $out spec $bench] tt_*]]
}

proc onerun {runs} {
    if {[llength $runs] != 1} {
        error "signoff sim: [llength $runs] run folders where one was expected"
    }
    return [lindex $runs 0]
}

# Phase margin from the overshoot of VG9 after a 1 nA step into M8's gate net, by the second-order
# relation. VG9 drives M9, which returns the loop's current to d9, so its response is T / (1 + T)
# without the zero that C1's nulling resistor puts into the response of d9 itself.
proc stepmargin {header netlist} {
    set dir [file join $::scratch step]
    file delete -force $dir
    file mkdir $dir
    writefile [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"

    # ngspice names the instance's net xdut.d9 once flattened, so the source reaches it from the top
    writefile [file join $dir step.sp] [string map [list @HEADER@ $header @NETLIST@ $netlist] {loop step: 1 nA into M8's gate net of the reference at 5 us, code 4
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 1.8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 1.8
xdut vdd 0 vref trim0 trim1 trim2 vref
istep 0 xdut.d9 dc 0 pwl 0 0 5u 0 5.01u 1n

.control
set num_threads=1
tran 20n 45u 0 20n
wrdata step_vg9 v(xdut.vg9)
.endc
.end
}]

    set here [pwd]
    cd $dir
    try {
        set output [exec ngspice -b step.sp 2>@1]
    } finally {
        cd $here
    }
    writefile [file join $dir step.log] $output
    set errors [ngspiceerrors $output]
    if {[llength $errors]} {
        error "step.sp: [lindex $errors 0]"
    }

    # level before the step, peak after it, and the level 30 and 40 us after it
    set rows [lmap value [readfile [file join $dir step_vg9]] {expr {double($value)}}]
    set after {}
    foreach {time vg9} $rows {
        if {$time <= 5e-6} {
            set before $vg9
        } else {
            lappend after $vg9
        }
        if {$time <= 35e-6} {
            set late $vg9
        }
    }
    set final [lindex $rows end]
    set rise [expr {$final - $before}]
    if {$rise <= 0} {
        error "step.sp: VG9 does not rise after the step, $before V before and $final V at the end"
    }
    if {abs($final - $late) > 0.01 * $rise} {
        error "step.sp: VG9 still moves by more than 1 % of its rise in its last 10 us"
    }
    set overshoot [expr {([tcl::mathfunc::max {*}$after] - $final) / $rise}]
    if {$overshoot <= 0} {
        error "step.sp: VG9 shows no overshoot"
    }

    set log [expr {log($overshoot)}]
    set zeta [expr {-$log / sqrt(acos(-1) ** 2 + $log ** 2)}]
    return [expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)) * 180 / acos(-1)}]
}

# Two poles
# gain 1850, 100 Hz and 100 kHz cross at 119.01 kHz: 180 - 89.95 - 49.96 = 40.09 degrees
test two-pole-40 {a two-pole loop sized for 40 degrees reads the margin of its transfer function} -body {
    agrees gain 1850
} -result agrees

# gain 400 crosses at 37.46 kHz: 180 - 89.85 - 20.54 = 69.62 degrees
test two-pole-70 {a two-pole loop sized for 70 degrees reads the margin of its transfer function} -body {
    agrees gain 400
} -result agrees

# Loaded gate net. rin of 20 kohm against rdrive of 10 kohm keeps 2/3 of the gain, 1233, and
# moves the gate pole from 100 to 150 kHz, which cross at 101.99 kHz with 180 - 89.94 - 34.21 =
# 55.84 degrees. The same loop unloaded would read 40.09.
test loaded-gate {M8's input resistance loads the gate net and the bench reads the loaded margin} -body {
    agrees gain 1850 rdrive 10e3 rin 20e3
} -result agrees

# Three crossings: down past the 1 kHz pole, up through the 30 kHz double zero, down again.
# With the gate pole at 100 kHz and the double pole at 5 MHz they read 129.64 degrees at
# 11.30 kHz, 186.15 at 183.1 kHz and 144.80 at 1654 kHz.
test crossings-first-worse {of three crossings the first and worst one sets the margin} -body {
    set loop {gain 10 f1 1e3 fz1 30e3 fz2 30e3 f2 100e3 f3 5e6 f4 5e6}
    list {*}[worstplace {*}$loop] [agrees {*}$loop]
} -result {3 first agrees}

# The gate pole at 300 kHz and the double pole at 1 MHz give 133.11 degrees at 11.39 kHz,
# 206.03 at 83.24 kHz and 76.16 at 1507 kHz.
test crossings-last-worse {of three crossings the last and worst one sets the margin} -body {
    set loop {gain 10 f1 1e3 fz1 30e3 fz2 30e3 f2 300e3 f3 1e6 f4 1e6}
    list {*}[worstplace {*}$loop] [agrees {*}$loop]
} -result {3 last agrees}

# Loops the bench must refuse
test gain-below-one {a loop gain of 0.5 at low frequency is refused} -body {
    refusal loop_standin.spice gain 0.5
} -match glob -result {loop: the loop gain at * Hz is 0.5, not above 1}

test positive-feedback {a loop gain of -400 at low frequency is refused} -body {
    refusal loop_standin.spice gain -400
} -match glob -result {loop: the loop gain at * Hz has a negative real part*}

test no-crossing {a loop with both poles at 20 MHz never crosses 1 in the sweep} -body {
    refusal loop_standin.spice f1 20e6 f2 20e6
} -match glob -result {loop: the loop gain never crosses 1 below *}

# Netlists the probe cannot go into
test no-m8 {a vref without a ref_m8 instance is refused} -body {
    refusal loop_standin_no_m8.spice
} -result {loop: 0 instances of ref_m8 in the vref subcircuit, where the probe needs one}

test two-m8 {a vref with two ref_m8 instances is refused} -body {
    refusal loop_standin_two_m8.spice
} -result {loop: 2 instances of ref_m8 in the vref subcircuit, where the probe needs one}

test no-vref {a netlist whose only cell is vref_loop has no vref subcircuit} -body {
    refusal loop_standin_no_vref.spice
} -result {loop: no vref subcircuit in the netlist}

# Failed simulations
test garbled-netlist {a ref_m8 without its .ends stops ngspice and gives no margin} -body {
    refusal loop_standin_garbled.spice
} -match glob -result {loop: ngspice*}

test unknown-model {a ref_m8 of a model no header defines stops ngspice and gives no margin} -body {
    refusal loop_standin_unknown_model.spice
} -match glob -result {loop: ngspice*}

test missing-header {without SIGNOFF_HEADER the bench stops before it simulates} -body {
    refusal loop_standin.spice -without SIGNOFF_HEADER
} -result {loop: SIGNOFF_HEADER is not set}

# The stability row of 45 degrees. The test holds a margin to 2 degrees of the hand, so the
# two loops sit 3 degrees either side: gain 1650 crosses at 110.64 kHz with 180 - 89.95 -
# 47.89 = 42.16 degrees, and gain 1200 at 89.44 kHz with 180 - 89.94 - 41.81 = 48.25.
test row-below {a loop worked to 42.16 degrees reads below the row} -body {
    expr {[dict get [loop gain 1650] pm_deg] < 45}
} -result 1

test row-above {a loop worked to 48.25 degrees reads above the row} -body {
    expr {[dict get [loop gain 1200] pm_deg] > 45}
} -result 1

# The schematic at tt and 27 C. The second-order relation between overshoot and margin is only
# approximate here, because the loop has the zero of C1's nulling resistor below crossover and
# further poles above it. Half and twice the loop gain in the bench's own data read 74 and 39
# degrees, and a swapped sign is refused at 1 Hz, so 12 degrees still catches either.
# The drawn loop, at about 72 degrees, barely overshoots, so the comparison runs on a copy
# with M8's degeneration cut to its first 14 units, where the bench reads near 59 degrees.
proc firstdegeneration {netlist} {
    set text [readfile $netlist]
    set kept [regsub -all -line {^XRDEG_(1[5-9]|2[0-9]) .*\n} $text {} text]
    if {$kept != 14 || ![regsub -line {^(XRDEG_14 )\S+ } $text {\1S } text]} {
        error "$netlist: ref_m8 does not have the 28 degeneration units this case cuts to 14"
    }
    set copy [file join $::scratch first_degeneration.spice]
    writefile $copy $text
    return $copy
}

# the bench on a netlist of our choice, with the models of a signoff run's header
proc blockloop {netlist header} {
    set dir [file join $::scratch blockloop]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $::testroot
    try {
        set output [exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$dir \
            SIGNOFF_VDD=1.8 SIGNOFF_CODE=4 tclsh [file join $::testroot benches loop.tcl] 2>@1]
    } finally {
        cd $here
    }
    return [dict get [benchfigures loop.tcl $output pm_deg] pm_deg]
}

test schematic-step {the bench's margin agrees with the overshoot of a current step into M8's gate} -body {
    set netlist [file join $::testroot build ref vref.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set run [onerun [signoffsim loop]]
    set header [file join $run header.spice]
    set copy [firstdegeneration $netlist]
    set bench [blockloop $copy $header]
    set step [stepmargin $header $copy]
    expr {abs($step - $bench) < 12 ? "agrees" : "bench $bench deg, step response [format %.2f $step] deg"}
} -result agrees
