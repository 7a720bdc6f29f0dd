package ifneeded jadel 0.1 [list source [file join $dir jadel.tcl]]
