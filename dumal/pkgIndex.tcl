package ifneeded dumal 0.1 [list source [file join $dir dumal.tcl]]
