# Stand-in for ngspice in the extraction's failure cases. It answers the three decks of
# sizing/extract.tcl from an EKV curve, fast, and fails one run on purpose as the fault in
# DUMAL_FAKE_SPICE asks. Anything else goes to the real ngspice in DUMAL_REAL_NGSPICE.
#
# Faults, as a Tcl list:
#   {}                          no fault
#   {refuse CORNER W L}         a load deck holding that unit prints the models' Pclm refusal;
#                               the unit alone runs in the real ngspice
#   {crash CORNER W L}          a load deck holding that unit dies by SIGSEGV
#   {error CORNER W L}          a load deck holding that unit exits 1 with an error line
#   {nodone CORNER}             the load deck at that corner stops before its marker
#   {garbled}                   the transfer sweep writes a word into one line of its data
#   {nofit L}                   the transfer sweep at that length carries a thousandth of
#                               its current, below the top of the fitting window
#   {gdsnone}                   the output sweep writes data but no marker

set fault {}
if {[info exists env(DUMAL_FAKE_SPICE)]} {
    set fault $env(DUMAL_FAKE_SPICE)
}

proc real {} {
    global argv env
    if {![info exists env(DUMAL_REAL_NGSPICE)] || $env(DUMAL_REAL_NGSPICE) eq ""} {
        puts stderr "fake ngspice: no real ngspice given"
        exit 2
    }
    set status [catch {exec {*}$env(DUMAL_REAL_NGSPICE) {*}$argv >@stdout 2>@stderr} message options]
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            exit $code
        }
        puts stderr "fake ngspice: $message"
        exit 2
    }
    exit 0
}

if {[llength $argv] != 2 || [lindex $argv 0] ne "-b"} {
    real
}
set channel [open [lindex $argv 1]]
set deck [split [read $channel] \n]
close $channel

# EKV drain current with I0 = 1 uA, n = 1.4, VT = 0.45 V and 10 %/V of output slope
proc current {vgs vds width length} {
    set ut 0.025852
    set x [expr {($vgs - 0.45) / (2 * 1.4 * $ut)}]
    if {$x > 30} {
        set ic [expr {$x ** 2}]
    } else {
        set ic [expr {log(1.0 + exp($x)) ** 2}]
    }
    return [expr {1e-6 * $width / $length * $ic * (1.0 + 0.1 * $vds)}]
}

# Device lines, the source rail and the data file of the deck
set devices {}
set rail 0.0
set datafile ""
set corner ""
foreach line $deck {
    if {[regexp {^xm(\d+) (\S+) (\S+) \S+ \S+ \S+ w=(\S+) l=(\S+)$} $line -> index drain gate width length]} {
        lappend devices [list $index $gate $width $length]
    }
    regexp {^vs s 0 (\S+)$} $line -> rail
    regexp {^wrdata (\S+)} $line -> datafile
    regexp {^\.lib \S+ (\S+)$} $line -> corner
}
set title [lindex $deck 0]

proc writedata {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc matches {width length} {
    global devices
    foreach device $devices {
        lassign $device index gate w l
        if {$w == $width && $l == $length} {
            return 1
        }
    }
    return 0
}

switch -glob -- $title {
    "* icsize transfer sweep of *" {
        set lines [list " v-sweep vgs [lmap device $devices {format id%d [lindex $device 0]}]"]
        for {set step 0} {$step <= 900} {incr step} {
            set vgs [expr {$step * 0.002}]
            set row [list $vgs $vgs]
            foreach device $devices {
                lassign $device index gate width length
                set id [current $vgs 0.9 $width $length]
                if {[lindex $fault 0] eq "nofit" && $length == [lindex $fault 1]} {
                    set id [expr {$id * 1e-3}]
                }
                lappend row [format %.8e $id]
            }
            if {[lindex $fault 0] eq "garbled" && $step == 450} {
                lset row 2 "-nan(ind)x"
            }
            lappend lines " [join $row {  }]"
        }
        writedata $datafile $lines
        puts "No. of Data Rows : 901"
        puts "dumal-done"
    }
    "* icsize output conductance of *" {
        set levels {}
        foreach line $deck {
            if {[regexp {^vg(\d+) \S+ 0 (\S+)$} $line -> index level]} {
                dict set levels $index $level
            }
        }
        set lines [list " v-sweep vds [lmap device $devices {format id%d [lindex $device 0]}]"]
        foreach vds {0.85 0.9 0.95} {
            set row [list $vds $vds]
            foreach device $devices {
                lassign $device index gate width length
                set vgs [expr {abs([dict get $levels $index] - $rail)}]
                lappend row [format %.8e [current $vgs $vds $width $length]]
            }
            lappend lines " [join $row {  }]"
        }
        writedata $datafile $lines
        puts "No. of Data Rows : 3"
        if {[lindex $fault 0] ne "gdsnone"} {
            puts "dumal-done"
        }
    }
    "* icsize load of *" {
        lassign $fault kind faultcorner width length
        set hit [expr {$kind in {refuse crash error} && $corner eq $faultcorner && [matches $width $length]}]
        puts "Circuit: [string range $title 2 end]"
        if {$hit && $kind eq "refuse"} {
            if {[llength $devices] == 1} {
                real
            }
            puts "Checking parameters for BSIM 4.5 model xm1:nshort_model.41"
            puts "Fatal: Pclm = -0.00432268 is not positive."
            puts "Error: RHS \"abs(i(vd))\" invalid"
            puts "dumal-done "
            exit 1
        }
        if {$hit && $kind eq "crash"} {
            puts "Checking parameters for BSIM 4.5 model xm1:nshort_model.41"
            flush stdout
            exec kill -SEGV [pid]
            exit 3
        }
        if {$hit && $kind eq "error"} {
            puts "Error: no such device or model name nshort_model.41"
            exit 1
        }
        if {$kind eq "nodone" && $corner eq $faultcorner} {
            puts "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
            exit 0
        }
        puts "dumal-done [format %.6e [expr {[llength $devices] * 1e-5}]]"
    }
    default {
        real
    }
}
exit 0
