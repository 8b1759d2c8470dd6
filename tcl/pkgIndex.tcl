package ifneeded kaosa 1.0 [list source [file join $dir kaosa.tcl]]
