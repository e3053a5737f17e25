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

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_libraries {}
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

proc ::mazarc::kit::combined_file {} {
    return [file join [pdk_root] sky130A/libs.tech/combined/sky130.lib.spice]
}

# the combined library's corner sections with models_fet.spice cut to the FET subcircuits that the
# netlist reader accepts, written under build/models once per process. Parsing the kit's other FET
# subcircuits took 5.6 s of the 6 s model load of every deck; the kept subcircuits are the kit's
# text, and every other include of a section is the kit's own file. The folder is named by a digest
# of the kit's two files, so that a process on another kit never rewrites the library that a
# running one loads.
proc ::mazarc::kit::model_file {} {
    variable root
    variable model_libraries
    set combined [combined_file]
    if {[dict exists $model_libraries $combined] && [file isfile [dict get $model_libraries $combined]]} {
        return [dict get $model_libraries $combined]
    }
    set source [file join [file dirname $combined] continuous models_fet.spice]
    set combined_text [read_text $combined]
    set source_text [read_text $source]
    set digest [::mazarc::deck::digest "$combined\n$combined_text\n$source_text"]
    set folder [file join $root build models [string range $digest 0 15]]
    set fets [file join $folder models_fet.spice]
    set library [file join $folder sky130.lib.spice]
    file mkdir $folder
    replace_file $fets [fet_subset $source $source_text [dict keys $::mazarc::netlist::models]]
    replace_file $library [corner_sections $combined $combined_text [lmap corner [corners] {dict get [corner $corner] section}] $fets]
    dict set model_libraries $combined $library
    return $library
}

# subcircuits NAMES of the text of the model file PATH, each as the file has it, in the file's order
proc ::mazarc::kit::fet_subset {path text names} {
    set lines [split $text \n]
    set kept [list "* the subcircuits [join $names {, }] of $path, cut by Mazarc"]
    set found {}
    set inside ""
    foreach line $lines {
        if {$inside eq "" && [regexp {^\.subckt\s+(\S+)} $line -> name] && $name in $names} {
            set inside $name
            dict set found $name 1
        }
        if {$inside ne ""} {
            lappend kept $line
            if {[regexp {^\.ends\M} $line]} {
                set inside ""
            }
        }
    }
    if {$inside ne ""} {
        error "$path: subcircuit $inside has no .ends"
    }
    set missing [lmap name $names {
        if {[dict exists $found $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "$path: no subcircuit [join $missing {, }]"
    }
    return [join $kept \n]\n
}

# sections SECTIONS of the text of the combined library PATH with absolute includes, models_fet.spice
# replaced by FETS
proc ::mazarc::kit::corner_sections {path text sections fets} {
    set lines [split $text \n]
    set cut "* the sections [join $sections {, }] of $path, with models_fet.spice cut to the cells' FETs by Mazarc\n"
    foreach section $sections {
        set start [lsearch -exact $lines ".lib $section"]
        set end [lsearch -exact $lines ".endl $section"]
        if {$start < 0 || $end < $start} {
            error "$path: no section $section"
        }
        set replaced 0
        foreach line [lrange $lines $start $end] {
            if {[regexp {^\.include\s+(\S+)\s*$} $line -> included]} {
                if {$included eq "continuous/models_fet.spice"} {
                    set line ".include $fets"
                    incr replaced
                } else {
                    set line ".include [file join [file dirname $path] $included]"
                }
            }
            append cut $line \n
        }
        if {$replaced != 1} {
            error "$path: section $section includes continuous/models_fet.spice $replaced times, expected once"
        }
    }
    return $cut
}

proc ::mazarc::kit::read_text {path} {
    if {![file isfile $path]} {
        error "model file $path is missing"
    }
    ::mazarc::run::read_file $path
}

# a rename keeps another process from reading half a file
proc ::mazarc::kit::replace_file {path text} {
    if {[file isfile $path] && [read_text $path] eq $text} {
        return
    }
    set temporary $path.[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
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
