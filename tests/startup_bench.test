# The reference's startup bench, run on a stand-in of known VREF waveform and supply current, and once on the schematic

package require tcltest
namespace import ::tcltest::*

source [file join $::testroot tests benchrun.tcl]

set scratch [file join $::testroot build tests startup_bench]
set figures {t_zero_us t_ramp_us t_settle_us}

# Levels in V, times and delays in s, idd in A. The waveform is the PWL 0 v0 t1 v1 ... t4 v4,
# shifted by zdelay in the zero-state run and by rdelay in the ramp run. By default it rises
# from 0 V to the 0.6 V level over 100 us, so it crosses the 594 mV band edge at 99 us.
proc standin {args} {
    set values [dict merge {
        level 0.6 idd 0.95u zdelay 0 rdelay 0
        v0 0 t1 100u v1 0.6 t2 200u v2 0.6 t3 250u v3 0.6 t4 290u v4 0.6
    } $args]
    return [join [lmap {name value} $values {string cat $name = $value}]]
}

# runbench starts ngspice in the folder it is called from, and the deck's wrdata writes there.
# We call it from the scratch to keep startup_ramp out of the repository root.
proc bench {standin names params args} {
    global scratch
    file mkdir $scratch
    set here [pwd]
    cd $scratch
    try {
        return [runbench startup.sp $standin "code=4 ramp=10u $params" $names {*}$args]
    } finally {
        cd $here
    }
}

proc startup {args} {
    bench startup_standin.spice $::figures [standin {*}$args]
}

proc settle {args} {
    bench startup_standin.spice t_settle_us [standin {*}$args]
}

# the deck's closing line when it gives no figure
proc nofigure {} {
    set output [readfile [file join $::scratch deck.out]]
    return [regexp -inline -line {^startup: no figure.*$} $output]
}

# Last entry into the 1 % band around vop, in us, from a wrdata file of time and VREF.
# The crossing is interpolated linearly between the last row outside and the next one.
proc lastentry {path vop} {
    set rows [lmap value [readfile $path] {expr {double($value)}}]
    if {[llength $rows] < 4 || [llength $rows] % 2} {
        error "$path: not a file of time and VREF pairs"
    }
    set last -1
    set index 0
    foreach {time vref} $rows {
        if {abs($vref / $vop - 1) >= 0.01} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "$path: VREF is inside the band from the first row"
    }
    if {$last == $index - 1} {
        error "$path: VREF ends outside the band"
    }
    lassign [lrange $rows [expr {2 * $last}] [expr {2 * $last + 3}]] time0 vref0 time1 vref1
    set edge [expr {$vref0 < $vop ? 0.99 * $vop : 1.01 * $vop}]
    return [expr {($time0 + ($edge - $vref0) / ($vref1 - $vref0) * ($time1 - $time0)) * 1e6}]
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

# linear rise
test settle-linear {a linear rise reads its 99 % crossing in both runs} -body {
    startup
} -result {t_zero_us 99.0000 t_ramp_us 99.0000 t_settle_us 99.0000}

# in at 19.8 us, out at 40 + 10 * 6 / 30 = 42 us, back in at 50 + 20 * 24 / 30 = 66 us
test reenter-dip {a dip out of the band after the first entry: the last entry counts} -body {
    startup t1 20u v1 0.6 t2 40u v2 0.6 t3 50u v3 0.57 t4 70u v4 0.6
} -result {t_zero_us 66.0000 t_ramp_us 66.0000 t_settle_us 66.0000}

test reenter-not-first {the first entry at 19.8 us is not the figure} -body {
    expr {[dict get [settle t1 20u v1 0.6 t2 40u v2 0.6 t3 50u v3 0.57 t4 70u v4 0.6] t_settle_us] == 19.8}
} -result 0

# in at 19.8 us, out above 606 mV at 20 + 10 * 6 / 60 = 21 us, back in at 30 + 20 * 54 / 60 = 48 us
test reenter-overshoot {an overshoot re-enters the band from above} -body {
    startup t1 20u v1 0.6 t2 30u v2 0.66 t3 50u v3 0.6 t4 290u v4 0.6
} -result {t_zero_us 48.0000 t_ramp_us 48.0000 t_settle_us 48.0000}

# never in the band
test never-settles {VREF held at 0.5 V never enters the band and gives no figure} -body {
    settle v1 0.5 v2 0.5 v3 0.5 v4 0.5
} -returnCodes error -match glob -result {startup.sp: t_settle_us is missing from the output*}

test never-settles-line {the deck says why it gives no figure} -body {
    catch {settle v1 0.5 v2 0.5 v3 0.5 v4 0.5}
    nofigure
} -result {{startup: no figure, working point at 0.95 uA and 0 of 2 runs settled}}

# working point in the zero-current state
test zero-current {a working point at 0.1 uA gives no figure though both runs settle} -body {
    settle idd 0.1u
} -returnCodes error -match glob -result {startup.sp: t_settle_us is missing from the output*}

test zero-current-runs {both runs still read their crossing at 0.1 uA} -body {
    catch {settle idd 0.1u}
    list [benchfigures startup.sp [readfile [file join $scratch deck.out]] {t_zero_us t_ramp_us}] [nofigure]
} -result {{t_zero_us 99.0000 t_ramp_us 99.0000} {{startup: no figure, working point at 0.1 uA and 2 of 2 runs settled}}}

# current limit of 0.475 uA
test current-below {0.47 uA is under the limit} -body {
    settle idd 0.47u
} -returnCodes error -match glob -result {startup.sp: t_settle_us is missing from the output*}

test current-above {0.48 uA is over the limit} -body {
    settle idd 0.48u
} -result {t_settle_us 99.0000}

# Band edges. The waveform drifts from 0.6 V at 200 us to its end value at 250 us, so an
# end 1.02 % off leaves the band at 249.02 us, and one 0.98 % off stays in.
test band-high-outside {ending 1.02 % high gives no figure} -body {
    settle v3 0.60612 v4 0.60612
} -returnCodes error -match glob -result {startup.sp: t_settle_us is missing from the output*}

test band-high-inside {ending 0.98 % high keeps the first settling} -body {
    settle v3 0.60588 v4 0.60588
} -result {t_settle_us 99.0000}

test band-low-outside {ending 1.02 % low gives no figure} -body {
    settle v3 0.59388 v4 0.59388
} -returnCodes error -match glob -result {startup.sp: t_settle_us is missing from the output*}

test band-low-inside {ending 0.98 % low keeps the first settling} -body {
    settle v3 0.59412 v4 0.59412
} -result {t_settle_us 99.0000}

# unequal runs
test worse-ramp {a ramp run 30 us later sets the figure} -body {
    startup rdelay 30u
} -result {t_zero_us 99.0000 t_ramp_us 129.0000 t_settle_us 129.0000}

test worse-zero {a zero-state run 30 us later sets the figure} -body {
    startup zdelay 30u
} -result {t_zero_us 129.0000 t_ramp_us 99.0000 t_settle_us 129.0000}

# the data file of the ramp run
test ramp-data {the ramp run's VREF is written to startup_ramp where ngspice runs} -setup {
    file delete [file join $scratch startup_ramp]
} -body {
    startup zdelay 10u rdelay 30u
    format %.4f [lastentry [file join $scratch startup_ramp] 0.6]
} -result 129.0000

# missing and garbled cells
test missing-cell {without the cell ngspice stops} -body {
    bench startup_standin.spice t_settle_us [standin] -nocell
} -returnCodes error -match glob -result {startup.sp: ngspice exited with status 1: Error: unknown subckt: xdut *}

test missing-ramp {a run without the ramp parameter fails} -body {
    runbench startup.sp startup_standin.spice "code=4 [standin]" t_settle_us
} -returnCodes error -match glob -result {startup.sp: ngspice exited with status 1: *}

test garbled-cell {a stand-in without its .ends is refused} -body {
    bench startup_standin_garbled.spice t_settle_us [standin]
} -returnCodes error -match glob -result {startup.sp: ngspice exited with status 1: Error: Mismatch of .subckt*}

# PWL times 0, 100, 50, 250 and 290 us. ngspice 45 only warns that they are not increasing
# and simulates on, so this case needs runbench to refuse the warning.
test garbled-waveform {a PWL with its times out of order gives no figure} -body {
    settle t2 50u v2 0.3
} -returnCodes error -match glob -result {startup.sp: *}

# The schematic's ramp run. The band is taken from the op bench's VREF at the same corner,
# and the crossing read from the written data must agree with the deck's to 1 us.
test schematic-ramp {the deck's t_ramp_us is the last entry into the band in the written VREF} -body {
    set netlist [file join $::testroot build ref vref.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make ref first"
    }
    set oprun [onerun [lsearch -all -inline -glob [signoffsim op] *_vdd_1.8]]
    set vref_mv [dict get [benchfigures op.sp [readfile [file join $oprun run.log]] vref_mv] vref_mv]
    # the low_supply_startup row adds a run at 1.4 V beside the row's own
    set run [onerun [lsearch -all -inline -regexp [signoffsim startup] {_temp_27(\.0)?$}]]
    set block [benchfigures startup.sp [readfile [file join $run run.log]] $figures]
    dict with block {}
    set crossing [lastentry [file join $run startup_ramp] [expr {$vref_mv / 1e3}]]
    list [expr {abs($crossing - $t_ramp_us) < 1 ? "agrees" : "deck $t_ramp_us us, data $crossing us"}] \
        [expr {$t_settle_us == max($t_zero_us, $t_ramp_us)}]
} -result {agrees 1}
