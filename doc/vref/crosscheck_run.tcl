# The cross-check scripts' one way of running a deck (sourced)

# Writes TEXT as SCRATCH/NAME and runs it there, because ngspice writes its model warnings
# into the folder it runs in. Returns the output, and fails on an exit status or an Error line.
proc crossrun {scratch name text} {
    file mkdir $scratch
    set deck [file join $scratch $name]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $scratch
    try {
        set status [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $here
    }
    if {[regexp -line {^\s*Error.*$} $output error]} {
        error "$name failed: $error"
    }
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "$name failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}
