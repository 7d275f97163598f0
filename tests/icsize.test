# icsize, run as a command on small kit tables and on the kit's own table

package require tcltest
namespace import ::tcltest::*

set icsizescript [file join $::testroot sizing icsize.tcl]
set cases [file join $::testroot tests cases sizing]
set small [file join $cases small.tcl]
source $icsizescript

# exit code, stdout and stderr of one call
proc run {args} {
    lassign [chan pipe] errorread errorwrite
    set pipe [open |[list [info nameofexecutable] $::icsizescript {*}$args 2>@ $errorwrite] r]
    close $errorwrite
    set out [read $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code "crashed: $message"
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
    }
    set err [read $errorread]
    close $errorread
    return [dict create code $code out [string trimright $out \n] err [string trimright $err \n]]
}

# stdout of a call that must succeed, or what went wrong
proc sized {args} {
    set result [run {*}$args]
    if {[dict get $result code] ne "0" || [dict get $result err] ne ""} {
        return "exit [dict get $result code]: [dict get $result err]"
    }
    return [dict get $result out]
}

proc refused {args} {
    set result [run {*}$args]
    set printed empty
    if {[dict get $result out] ne ""} {
        set printed "printed [dict get $result out]"
    }
    return "exit [dict get $result code], stdout $printed, [dict get $result err]"
}

# value of a table row, found by its first word
proc figure {out name} {
    foreach line [split $out \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    return "no $name row in: $out"
}

proc outline {out pattern} {
    foreach line [split $out \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return "no line like $pattern in: $out"
}

proc near {got expected relative} {
    if {![string is double -strict $got]} {
        return $got
    }
    if {abs($got - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "got $got, expected $expected within [expr {100.0 * $relative}] %"
}

proc nearabs {got expected tolerance} {
    if {![string is double -strict $got]} {
        return $got
    }
    if {abs($got - $expected) <= $tolerance} {
        return ok
    }
    return "got $got, expected $expected within $tolerance"
}

proc smallsize {args} {
    sized {*}$args -table $::small
}

proc smallrefused {args} {
    refused {*}$args -table $::small
}

# Paper widths

# Sub-circuit B of "A Design Methodology Using the Inversion Coefficient for
# Low-Voltage Low-Power CMOS Voltage References", Section 3 B, Table V, with
# that paper's I0 and n. These read the kit's own table for the L = 3 um row.
proc paperwidth {device id ic i0 n} {
    figure [sized -dev $device -id $id -ic $ic -l 3 -i0 $i0 -n $n] W
}

test paper-m6 {M6, pMOS at 203 nA and IC 0.25, is 20.31 um wide} -body {
    near [paperwidth pfet_01v8 203n 0.25 0.120u 1.211] 20.31 0.005
} -result ok

test paper-m7 {M7, pMOS at 406 nA and IC 0.25, is 40.62 um wide} -body {
    near [paperwidth pfet_01v8 406n 0.25 0.120u 1.211] 40.62 0.005
} -result ok

test paper-m8 {M8, nMOS at 203 nA and IC 0.25, is 3.87 um wide} -body {
    near [paperwidth nfet_01v8 203n 0.25 0.630u 1.234] 3.87 0.005
} -result ok

test paper-m9 {M9, nMOS at 200 nA and IC 0.009, is 105.77 um wide} -body {
    near [paperwidth nfet_01v8 200n 0.009 0.630u 1.234] 105.77 0.005
} -result ok

test paper-source {the paper's I0 and n are reported as taken from the command line} -body {
    outline [sized -dev nfet_01v8 -id 200n -ic 0.009 -l 3 -i0 0.630u -n 1.234] I0*
} -result {I0 = 630 nA, n = 1.234 (both from the command line)}

# Equations at fixed points

test output-shape {a tabulated length gives the documented report} -body {
    smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4
} -result {icsize: nfet_01v8, ID = 200 nA, IC = 0.009, L = 4 um, T = 27 C
I0 = 1.2 uA, n = 1.44 (nokit kit table, row L = 4 um)
fit: equation (8) with the table's I0 and n is within 5 % of the models' gm/ID from 1 nA to 10 uA a square
UT = 25.86 mV

quantity  value    unit
W         74.07    um
W*L       296.3    um2
gm/ID     26.12    1/V
VDSAT     103.9    mV
VEFF      -171.9   mV
gds/ID    0.012    1/V   kit table at 150 nA, W = 10 um, |VDS| = 0.9 V}

test vdsat-weak {VDSAT at IC 0.009 and 27 C is 103.9 mV} -body {
    set out [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp 27]
    list [nearabs [figure $out VDSAT] 103.9 0.1] [outline $out UT*]
} -result {ok {UT = 25.86 mV}}

# 2 UT sqrt(20.25) + 3 UT is exactly 12 UT, 310.38 mV at 27 C
test vdsat-strong {VDSAT at IC 20 and 27 C is 310.4 mV} -body {
    set out [smallsize -dev nfet_01v8 -id 20u -ic 20 -l 4]
    list [nearabs [figure $out VDSAT] 310.38 0.1] [outline $out UT*]
} -result {ok {UT = 25.86 mV}}

# Expected values from equations (8) and (10) at n = 1.234 and UT = 25.865 mV
test veff-weak {VEFF at IC 0.009 and n 1.234 is -147.3 mV} -body {
    near [figure [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -n 1.234] VEFF] -147.30 0.01
} -result ok

test gmid-weak {gm/ID at IC 0.009 and n 1.234 is 30.48 /V} -body {
    near [figure [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -n 1.234] gm/ID] 30.483 0.01
} -result ok

test veff-strong {VEFF at IC 10 and n 1.234 is 199.1 mV} -body {
    near [figure [smallsize -dev nfet_01v8 -id 200u -ic 10 -l 4 -n 1.234] VEFF] 199.10 0.01
} -result ok

test gmid-strong {gm/ID at IC 10 and n 1.234 is 8.833 /V} -body {
    near [figure [smallsize -dev nfet_01v8 -id 200u -ic 10 -l 4 -n 1.234] gm/ID] 8.8331 0.01
} -result ok

test veff-deep {VEFF at IC 1e-12 is finite, -881.9 mV} -body {
    near [figure [smallsize -dev nfet_01v8 -id 1f -ic 1e-12 -l 4 -n 1.234] VEFF] -881.90 0.01
} -result ok

test width-area {W and W*L follow equations (6) and (7)} -body {
    set out [smallsize -dev nfet_01v8 -id 120n -ic 0.5 -l 2]
    list [figure $out W] [figure $out W*L]
} -result {0.48 0.96}

# Number forms

test current-forms {200n, 2e-7, 0.2u, 200N, 0.0002m, 0.0002M and 2e-13meg give one report} -body {
    set reference [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4]
    set differ {}
    foreach form {2e-7 0.2u 200N 0.0002m 0.0002M 2e-13meg 2E-13MEG .0000002} {
        if {[smallsize -dev nfet_01v8 -id $form -ic 0.009 -l 4] ne $reference} {
            lappend differ $form
        }
    }
    set differ
} -result {}

test length-forms {L 4, 4u, 4000n, 4e-3m and 4.0 are all 4 um} -body {
    set reference [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4]
    set differ {}
    foreach form {4u 4U 4000n 4e-3m 4.0 4e0} {
        if {[smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l $form] ne $reference} {
            lappend differ $form
        }
    }
    set differ
} -result {}

test length-bare-metres {a bare 4e-6 is micrometres, far below the table} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4e-6
} -match glob -result {exit 1, stdout empty, icsize: L = 4.000e-06 um is outside the table*}

test number-suffixes {suffix scales, with m as milli and meg as mega in either case} -body {
    lmap text {1f 1p 1n 1u 1m 1M 1k 1K 1meg 1MEG 1Meg 5. .5 -2e3} {
        icsize::number $text current -id
    }
} -result {1e-15 1e-12 1e-9 1e-6 0.001 0.001 1000.0 1000.0 1000000.0 1000000.0 1000000.0 5.0 0.5 -2000.0}

test number-length {a suffixed length is in metres, a bare one in micrometres} -body {
    list [icsize::number 3u length -l] [icsize::number 3 length -l] [icsize::number 0.5m length -l]
} -result {3.0 3.0 500.0}

test number-bad {letters, unknown suffixes and empty strings are not numbers} -body {
    lmap text {abc 200x 200nA 1e 1e5k5 -- {} 0x10 Inf NaN 1e999 {1 u}} {
        list $text [catch {icsize::number $text current -id} message]
    }
} -result {{abc 1} {200x 1} {200nA 1} {1e 1} {1e5k5 1} {-- 1} {{} 1} {0x10 1} {Inf 1} {NaN 1} {1e999 1} {{1 u} 1}}

test number-bare {IC, n and the temperature take no suffix} -body {
    list [catch {icsize::number 9m bare -ic}] [icsize::number 9e-3 bare -ic]
} -result {1 0.009}

# Temperature

test temp-hot {-temp 125 gives UT = 34.31 mV and says that only UT moved} -body {
    set out [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp 125]
    list [outline $out icsize:*] [outline $out UT*]
} -result {{icsize: nfet_01v8, ID = 200 nA, IC = 0.009, L = 4 um, T = 125 C} {UT = 34.31 mV (T = 125 C sets UT only, I0 and n stay at their 27 C values)}}

test temp-hot-vdsat {VDSAT follows UT to 137.9 mV at 125 C} -body {
    near [figure [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp 125] VDSAT] 137.85 0.002
} -result ok

test temp-table {-temp equal to the table's temperature prints no note} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp 27] UT*
} -result {UT = 25.86 mV}

test temp-cold {-temp 0 gives UT = 23.54 mV with the note} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp 0] UT*
} -result {UT = 23.54 mV (T = 0 C sets UT only, I0 and n stay at their 27 C values)}

# Lookup in L

test interpolate-rising {L = 5 um lies halfway between rows where I0 and gds/ID rise} -body {
    set out [smallsize -dev nfet_01v8 -id 140n -ic 0.1 -l 5]
    list [outline $out I0*] [figure $out W] [figure $out gds/ID] [outline $out gds/ID*]
} -result {{I0 = 1.4 uA, n = 1.46 (nokit kit table, interpolated between L = 4 and 6 um)} 5 0.016 {gds/ID    0.016    1/V   kit table at 150 nA, W = 10 um, |VDS| = 0.9 V, interpolated}}

test interpolate-falling {L = 1.5 um lies halfway between rows where I0 and gds/ID fall} -body {
    set out [smallsize -dev nfet_01v8 -id 110n -ic 0.1 -l 1.5]
    list [outline $out I0*] [figure $out W] [figure $out gds/ID]
} -result {{I0 = 1.1 uA, n = 1.41 (nokit kit table, interpolated between L = 1 and 2 um)} 1.5 0.04}

test interpolate-quarter {L = 4.5 um takes a quarter of the step from 4 to 6 um} -body {
    outline [smallsize -dev nfet_01v8 -id 140n -ic 0.1 -l 4.5] I0*
} -result {I0 = 1.3 uA, n = 1.45 (nokit kit table, interpolated between L = 4 and 6 um)}

test row-order {rows listed in reverse give the same lookups} -body {
    set reversed [file join $cases reversed.tcl]
    set differ {}
    foreach length {1 1.5 2 3 3.9 4 5 6 10} {
        set args [list -dev nfet_01v8 -id 200n -ic 0.009 -l $length]
        if {[sized {*}$args -table $reversed] ne [smallsize {*}$args]} {
            lappend differ $length
        }
    }
    set differ
} -result {}

test nofit-row {a length whose row has no fit is refused with its reason} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 8
} -result {exit 1, stdout empty, icsize: nfet_01v8 has no fit at L = 8 um: gm/ID peaks at the end of the sweep, so the weak-inversion slope is not in it}

test nofit-below {a length just below a row without a fit is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 7
} -match glob -result {exit 1, stdout empty, icsize: L = 7 um lies next to L = 8 um, where nfet_01v8 has no fit*}

test nofit-above {a length just above a row without a fit is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 9
} -match glob -result {exit 1, stdout empty, icsize: L = 9 um lies next to L = 8 um, where nfet_01v8 has no fit*}

# Fit error: the larger of the two rows around an interpolated length
proc fiterror {device length} {
    set line [outline [smallsize -dev $device -id 200n -ic 0.1 -l $length] fit:*]
    if {[regexp {^fit: equation \(8\) with the table's I0 and n is within (\S+) % of the models' gm/ID from 1 nA to 10 uA a square$} $line -> percent]} {
        return $percent
    }
    return $line
}

test fit-row {at a row's own length the fit line gives that row's error} -body {
    list [fiterror nfet_01v8 1] [fiterror nfet_01v8 2] [fiterror nfet_01v8 6]
} -result {6 9 7.5}

test fit-rising {where the error rises with L (6 % at 1 um, 9 % at 2 um) the upper row's is printed} -body {
    list [fiterror nfet_01v8 1.5] [fiterror nfet_01v8 1.1]
} -result {9 9}

test fit-falling {where the error falls with L (9 % at 2 um, 5 % at 4 um) the lower row's is printed} -body {
    list [fiterror nfet_01v8 3] [fiterror nfet_01v8 3.9]
} -result {9 9}

test fit-other-device {pfet_01v8 between 4 % at 1 um and 11.5 % at 10 um prints 11.5 %} -body {
    fiterror pfet_01v8 1.5
} -result 11.5

test other-device {each device has its own rows} -body {
    outline [smallsize -dev pfet_01v8 -id 20n -ic 0.1 -l 10] I0*
} -result {I0 = 200 nA, n = 1.3 (nokit kit table, row L = 10 um)}

# Limits, each just past and just inside

test limit-id-zero {ID = 0 is refused} -body {
    smallrefused -dev nfet_01v8 -id 0 -ic 0.009 -l 4
} -result {exit 1, stdout empty, icsize: -id must be positive, not 0}

test limit-id-small {ID = 1 fA is accepted} -body {
    figure [smallsize -dev nfet_01v8 -id 1f -ic 1e-9 -l 2] W
} -result 2

test limit-ic-zero {IC = 0 is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0 -l 4
} -result {exit 1, stdout empty, icsize: -ic must be positive, not 0}

test limit-ic-small {IC = 1e-9 is accepted} -body {
    figure [smallsize -dev nfet_01v8 -id 1f -ic 1e-9 -l 2] W*L
} -result 4

test limit-l-zero {L = 0 is refused as not positive} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 0
} -result {exit 1, stdout empty, icsize: -l must be positive, not 0}

test limit-l-small {L = 1 nm passes the sign check and meets the table's range} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 1n
} -result {exit 1, stdout empty, icsize: L = 0.001 um is outside the table, the nokit kit table covers nfet_01v8 from L = 1 to 10 um}

test limit-n-zero {n = 0 is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -n 0
} -result {exit 1, stdout empty, icsize: -n must be positive, not 0}

test limit-n-small {n = 0.001 is accepted} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -n 0.001] I0*
} -result {I0 = 1.2 uA, n = 0.001 (n from the command line, I0 from the nokit kit table, row L = 4 um)}

test limit-i0-zero {I0 = 0 is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -i0 0
} -result {exit 1, stdout empty, icsize: -i0 must be positive, not 0}

test limit-i0-small {I0 = 1 fA is accepted} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -i0 1f] I0*
} -result {I0 = 1 fA, n = 1.44 (I0 from the command line, n from the nokit kit table, row L = 4 um)}

test limit-l-below {L = 0.99 um, just below the first row, is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 0.99
} -result {exit 1, stdout empty, icsize: L = 0.99 um is outside the table, the nokit kit table covers nfet_01v8 from L = 1 to 10 um}

test limit-l-first {L = 1 um, the first row, is accepted} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 1] I0*
} -result {I0 = 1.2 uA, n = 1.4 (nokit kit table, row L = 1 um)}

test limit-l-above {L = 10.01 um, just above the last row, is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 10.01
} -result {exit 1, stdout empty, icsize: L = 10.01 um is outside the table, the nokit kit table covers nfet_01v8 from L = 1 to 10 um}

test limit-l-last {L = 10 um, the last row, is accepted} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 10] I0*
} -result {I0 = 2 uA, n = 1.5 (nokit kit table, row L = 10 um)}

test limit-wmin-below {W = 0.419 um is below the 0.42 um minimum} -body {
    smallrefused -dev nfet_01v8 -id 209.5n -ic 1 -l 2
} -result {exit 1, stdout empty, icsize: W = 0.419 um is below the minimum width of nfet_01v8, 0.42 um}

test limit-wmin-at {W = 0.42 um, the minimum, is accepted} -body {
    figure [smallsize -dev nfet_01v8 -id 210n -ic 1 -l 2] W
} -result 0.42

test limit-temp-zero-kelvin {-temp -273.15 C is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp -273.15
} -result {exit 1, stdout empty, icsize: -temp must be above -273.15 C, not -273.15}

test limit-temp-cold {-temp -273.14 C is accepted} -body {
    outline [smallsize -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp -273.14] UT*
} -result {UT = 0.0008617 mV (T = -273.1 C sets UT only, I0 and n stay at their 27 C values)}

# Bad input

test bad-device {an unknown device is refused and the table's devices are named} -body {
    smallrefused -dev nokit -id 200n -ic 0.009 -l 4
} -result {exit 1, stdout empty, icsize: unknown device nokit, the nokit kit table holds nfet_01v8, pfet_01v8}

test bad-missing-options {each required option is missed in turn} -body {
    set full {-dev nfet_01v8 -id 200n -ic 0.009 -l 4}
    lmap name {-dev -id -ic -l} {
        set args [dict remove $full $name]
        string match "exit 1, stdout empty, icsize: option $name is missing*" [smallrefused {*}$args]
    }
} -result {1 1 1 1}

test bad-option {an unknown option is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -w 10
} -match glob -result {exit 1, stdout empty, icsize: unknown option "-w"*}

test bad-word {a word that is not an option is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 extra
} -match glob -result {exit 1, stdout empty, icsize: unknown option "extra"*}

test bad-no-value-last {an option at the end without its value is refused} -body {
    refused -table $small -dev nfet_01v8 -id 200n -ic 0.009 -l
} -result {exit 1, stdout empty, icsize: option -l needs a value}

test bad-no-value-middle {an option followed by another option is refused} -body {
    smallrefused -dev -id 200n -ic 0.009 -l 4
} -result {exit 1, stdout empty, icsize: option -dev needs a value}

test bad-twice {an option given twice is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -l 6
} -result {exit 1, stdout empty, icsize: option -l is given twice}

test bad-current-text {a current that is not a number is refused} -body {
    smallrefused -dev nfet_01v8 -id abc -ic 0.009 -l 4
} -result {exit 1, stdout empty, icsize: -id "abc" is not a number}

test bad-current-suffix {a current with an unknown suffix is refused} -body {
    smallrefused -dev nfet_01v8 -id 200nA -ic 0.009 -l 4
} -result {exit 1, stdout empty, icsize: -id "200nA" has an unknown suffix "na"}

test bad-current-negative {a negative current is refused} -body {
    smallrefused -dev nfet_01v8 -id -200n -ic 0.009 -l 4
} -result {exit 1, stdout empty, icsize: -id must be positive, not -200n}

test bad-i0-text {an I0 that is not a number is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -i0 1..2u
} -result {exit 1, stdout empty, icsize: -i0 "1..2u" is not a number}

test bad-i0-negative {a negative I0 is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -i0 -1u
} -result {exit 1, stdout empty, icsize: -i0 must be positive, not -1u}

test bad-ic-text {an IC that is not a number is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic weak -l 4
} -result {exit 1, stdout empty, icsize: -ic "weak" is not a number}

test bad-ic-suffix {an IC with a suffix is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 9m -l 4
} -result {exit 1, stdout empty, icsize: -ic takes a bare number, not "9m"}

test bad-ic-negative {a negative IC is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic -0.009 -l 4
} -result {exit 1, stdout empty, icsize: -ic must be positive, not -0.009}

test bad-length-text {a length that is not a number is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l long
} -result {exit 1, stdout empty, icsize: -l "long" is not a number}

test bad-length-negative {a negative length is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l -4
} -result {exit 1, stdout empty, icsize: -l must be positive, not -4}

test bad-n-text {an n that is not a number is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -n one
} -result {exit 1, stdout empty, icsize: -n "one" is not a number}

test bad-temp-text {a temperature that is not a number is refused} -body {
    smallrefused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -temp hot
} -result {exit 1, stdout empty, icsize: -temp "hot" is not a number}

test bad-table-missing {a kit table that does not exist is refused} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -table [file join $cases absent.tcl]
} -match glob -result {exit 1, stdout empty, icsize: cannot read the kit table *absent.tcl}

test bad-table-command {a table line the reader does not know is refused with its line} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 4 -table [file join $cases garbled_command.tcl]
} -match glob -result {exit 1, stdout empty, icsize: kit table *garbled_command.tcl, line 10: invalid command name "set"}

test bad-table-field {a row with a field that is not a number is refused with its line} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 1 -table [file join $cases garbled_field.tcl]
} -match glob -result {exit 1, stdout empty, icsize: kit table *garbled_field.tcl, line 10: -n "1.42x" is not a number}

test bad-table-nodevice {a row for a device without a device line is refused with its line} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 1 -table [file join $cases garbled_nodevice.tcl]
} -match glob -result {exit 1, stdout empty, icsize: kit table *garbled_nodevice.tcl, line 10: row for pfet_01v8_lvt, which has no device line}

test bad-table-substitution {a command substitution in the table is refused, not run} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 1 -table [file join $cases garbled_substitution.tcl]
} -match glob -result {exit 1, stdout empty, icsize: kit table *garbled_substitution.tcl, line 10: invalid command name "exec"}

test bad-table-unclosed {a table whose last command never closes is refused} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 1 -table [file join $cases garbled_unclosed.tcl]
} -match glob -result {exit 1, stdout empty, icsize: kit table *garbled_unclosed.tcl, line 10: the command is not complete}

test bad-table-nobias {a table without its bias line is refused} -body {
    refused -dev nfet_01v8 -id 200n -ic 0.009 -l 1 -table [file join $cases garbled_nobias.tcl]
} -match glob -result {exit 1, stdout empty, icsize: kit table *garbled_nobias.tcl has no bias line}

# Unit widths

test wunit-count {W = 4.8 um in 2 um units rounds down to 2 units} -body {
    set out [smallsize -dev nfet_01v8 -id 144n -ic 0.1 -l 4 -wunit 2]
    list [figure $out W] [figure $out units] [figure $out IC_drawn]
} -result {4.8 2 0.12}

test wunit-round-up {W = 5.2 um in 2 um units rounds up to 3 units} -body {
    set out [smallsize -dev nfet_01v8 -id 156n -ic 0.1 -l 4 -wunit 2]
    list [figure $out W] [figure $out units] [figure $out IC_drawn]
} -result {5.2 3 0.08667}

test wunit-at-least-one {W = 0.6 um in 2 um units still takes one unit} -body {
    set out [smallsize -dev nfet_01v8 -id 18n -ic 0.1 -l 4 -wunit 2]
    list [figure $out W] [figure $out units] [figure $out IC_drawn]
} -result {0.6 1 0.03}

test wunit-suffix {-wunit 2u is the same unit as -wunit 2} -body {
    expr {[smallsize -dev nfet_01v8 -id 144n -ic 0.1 -l 4 -wunit 2u] eq [smallsize -dev nfet_01v8 -id 144n -ic 0.1 -l 4 -wunit 2]}
} -result 1

test wunit-unusable {a unit marked unusable is refused with every corner and reason} -body {
    smallrefused -dev nfet_01v8 -id 130n -ic 0.1 -l 10 -wunit 0.42
} -result {exit 1, stdout empty, icsize: unit nfet_01v8 W = 0.42 um, L = 10 um is unusable at ss (Fatal: Pclm = -0.00432268 is not positive.), and at ff (Fatal: Pclm = -0.002 is not positive.)}

test wunit-usable-elsewhere {the same unit width at another length is accepted} -body {
    figure [smallsize -dev nfet_01v8 -id 130n -ic 0.1 -l 6 -wunit 0.42] units
} -result 12

test wunit-other-device {an unusable line of one device does not refuse another} -body {
    figure [smallsize -dev pfet_01v8 -id 20n -ic 0.1 -l 10 -wunit 0.42] units
} -result 24

test wunit-unloaded-width {a unit width that is not in the table's widths is refused} -body {
    smallrefused -dev nfet_01v8 -id 144n -ic 0.1 -l 4 -wunit 3
} -result {exit 1, stdout empty, icsize: unit width 3 um is not one of the table's widths (0.42 1 2 5 um), so it was not loaded at the corners}

test wunit-untabulated-length {with -wunit, an interpolated length is refused} -body {
    smallrefused -dev nfet_01v8 -id 140n -ic 0.1 -l 5 -wunit 2
} -result {exit 1, stdout empty, icsize: with -wunit, L must be one of the table's lengths, and L = 5 um was not loaded at the corners}

test wunit-zero {a zero unit width is refused} -body {
    smallrefused -dev nfet_01v8 -id 144n -ic 0.1 -l 4 -wunit 0
} -result {exit 1, stdout empty, icsize: -wunit must be positive, not 0}

# the kit's own unusable sizes (design review R10)
test kit-unusable-pfet {pfet_01v8 units of 0.42/20 um, which stop the ss models, are refused} -body {
    refused -dev pfet_01v8 -id 20n -ic 0.1 -l 20 -wunit 0.42
} -match glob -result {exit 1, stdout empty, icsize: unit pfet_01v8 W = 0.42 um, L = 20 um is unusable at ss (Fatal: Pclm = * is not positive.)}

test kit-unusable-nfet {nfet_01v8 units of 0.42/20 um, which stop the ss models, are refused} -body {
    refused -dev nfet_01v8 -id 20n -ic 0.1 -l 20 -wunit 0.42
} -match glob -result {exit 1, stdout empty, icsize: unit nfet_01v8 W = 0.42 um, L = 20 um is unusable at ss (Fatal: Pclm = * is not positive.)}

test kit-usable-unit {nfet_01v8 units of 2/20 um load at every corner and are sized} -body {
    figure [sized -dev nfet_01v8 -id 20n -ic 0.1 -l 20 -wunit 2] units
} -result 2
