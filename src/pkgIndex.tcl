package ifneeded mazarc 0.1 [list apply {{dir} {
    foreach file {kit netlist logic arcs liberty_read deck run timing tristate liberty sidemodel flow immunity check_offgrid check_immunity check_pending check_sensitise noise check_vm check_p pnoise_report corners design mapping check_paths} {
        source [file join $dir $file.tcl]
    }
    package provide mazarc 0.1
}} $dir]
