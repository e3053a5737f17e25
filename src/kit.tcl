namespace eval ::mazarc::kit {
    variable libraries {
        hd   {name sky130_fd_sc_hd   netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
              liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib
              lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}
        hdll {name sky130_fd_sc_hdll netlist sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl
              liberty sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__%s.lib.gz
              lef sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef}
    }
    variable corners {
        tt_025C_1v80 {section tt vdd 1.8  temp 25}
        ss_n40C_1v44 {section ss vdd 1.44 temp -40}
        ff_100C_1v95 {section ff vdd 1.95 temp 100}
    }
    variable cells {o2bb2ai_1 mux2i_1 xnor2_1 nand3b_4 einvp_1 inv_8}
}

proc ::mazarc::kit::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

proc ::mazarc::kit::libraries {} {
    variable libraries
    return [dict keys $libraries]
}

proc ::mazarc::kit::library {lib} {
    variable libraries
    if {![dict exists $libraries $lib]} {
        error "unknown library '$lib' (known: [join [dict keys $libraries] {, }])"
    }
    return [dict get $libraries $lib]
}

proc ::mazarc::kit::library_name {lib} {
    return [dict get [library $lib] name]
}

proc ::mazarc::kit::cell_name {lib cell} {
    return [library_name $lib]__$cell
}

proc ::mazarc::kit::netlist_file {lib} {
    return [file join [pdk_root] [dict get [library $lib] netlist]]
}

proc ::mazarc::kit::liberty_file {lib corner} {
    corner $corner
    return [file join [pdk_root] [format [dict get [library $lib] liberty] $corner]]
}

proc ::mazarc::kit::lef_file {lib} {
    return [file join [pdk_root] [dict get [library $lib] lef]]
}

proc ::mazarc::kit::model_file {} {
    return [file join [pdk_root] sky130A/libs.tech/combined/sky130.lib.spice]
}

proc ::mazarc::kit::corners {} {
    variable corners
    return [dict keys $corners]
}

proc ::mazarc::kit::corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $corner]
}

proc ::mazarc::kit::cells {} {
    variable cells
    return $cells
}
