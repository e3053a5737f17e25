namespace eval ::mazarc::liberty {
    # attributes matched to the shipped hd header of the same corner
    variable matched {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
    }
    variable quoted {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
}

proc ::mazarc::liberty::value {number} {
    return [format %.7g $number]
}

proc ::mazarc::liberty::quote {text} {
    return "\"$text\""
}

proc ::mazarc::liberty::index {values} {
    return [quote [join [lmap number $values {value $number}] {, }]]
}

proc ::mazarc::liberty::rows {rows indent} {
    set lines [lmap row $rows {index $row}]
    return [join $lines ", \\\n$indent"]
}

# header values of the shipped hd Liberty that the written files must repeat, once that header's
# operating conditions have been found to be the corner's supply and temperature
proc ::mazarc::liberty::matched_header {corner} {
    variable matched
    set path [::mazarc::kit::liberty_file hd $corner]
    set header [library_header $path]
    check_conditions $header $corner $path
    set found {}
    foreach key $matched {
        dict set found $key [attribute $header $key]
    }
    return $found
}

# the operating conditions that the header of PATH names as its default must be CORNER's, with the
# supply and temperature that the decks of CORNER use
proc ::mazarc::liberty::check_conditions {header corner path} {
    set settings [::mazarc::kit::corner $corner]
    set named [string trim [attribute $header default_operating_conditions] \"]
    if {$named ne $corner} {
        error "$path: default operating conditions $named, expected $corner"
    }
    set groups [children $header operating_conditions $corner]
    if {[llength $groups] != 1} {
        error "$path: [llength $groups] operating_conditions groups named $corner, expected 1"
    }
    set conditions [lindex $groups 0]
    foreach {key setting} {voltage vdd temperature temp} {
        set found [attribute $conditions $key]
        if {![string is double -strict $found]} {
            error "$path: $key of $corner is not a number: $found"
        }
        if {abs($found - [dict get $settings $setting]) > 1e-9} {
            error "$path: $key of $corner is $found, the decks use [dict get $settings $setting]"
        }
    }
}

# a template without index_2 is one of the slew alone
proc ::mazarc::liberty::template_name {kind index_1 index_2} {
    if {![llength $index_2]} {
        return "${kind}_[llength $index_1]"
    }
    return "${kind}_[llength $index_1]x[llength $index_2]"
}

proc ::mazarc::liberty::write_library {path name corner header cells {generator ""}} {
    variable quoted
    set settings [::mazarc::kit::corner $corner]
    set vdd [dict get $settings vdd]
    set out {}
    lappend out "library ([quote $name]) {"
    if {$generator ne ""} {
        lappend out "  comment : [quote $generator];"
    }
    lappend out "  technology (\"cmos\");" "  delay_model : \"table_lookup\";"

    # units and thresholds
    dict for {key setting} $header {
        if {$key eq "capacitive_load_unit"} {
            lappend out "  capacitive_load_unit ([value [lindex $setting 0]], [quote [lindex $setting 1]]);"
        } elseif {$key in $quoted} {
            lappend out "  $key : [quote $setting];"
        } else {
            lappend out "  $key : [value $setting];"
        }
    }

    # conditions
    lappend out \
        "  nom_process : 1;" \
        "  nom_temperature : [value [dict get $settings temp]];" \
        "  nom_voltage : [value $vdd];" \
        "  default_operating_conditions : [quote $corner];" \
        "  operating_conditions ([quote $corner]) {" \
        "    process : 1;" \
        "    temperature : [value [dict get $settings temp]];" \
        "    voltage : [value $vdd];" \
        "    tree_type : \"balanced_tree\";" \
        "  }"
    foreach {supply level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend out "  voltage_map ([quote $supply], [value $level]);"
    }
    lappend out "  default_max_transition : 1.5;"

    # templates for every grid in use
    set templates {}
    set noise_templates {}
    foreach cell $cells {
        dict for {pin data} [dict get $cell pins] {
            if {![dict exists $data timing]} {
                continue
            }
            foreach timing [dict get $data timing] {
                set index_1 [dict get $timing index_1]
                set index_2 [dict get $timing index_2]
                dict set templates [template_name delay $index_1 $index_2] [list $index_1 $index_2]
                foreach group [::mazarc::sidemodel::immunity_groups] {
                    if {[dict exists $timing $group]} {
                        set lengths [::mazarc::sidemodel::immunity_lengths [dict get $timing $group]]
                        dict set noise_templates [::mazarc::sidemodel::immunity_template $lengths] $lengths
                    }
                }
            }
        }
        dict for {pin data} [dict get $cell pins] {
            if {![dict exists $data internal_power]} {
                continue
            }
            foreach power [dict get $data internal_power] {
                foreach kind {rise_power fall_power} {
                    lassign [table_axes $power $kind] index_1 index_2
                    dict set templates [template_name delay $index_1 $index_2] [list $index_1 $index_2]
                }
            }
        }
    }
    # noise immunity, heights by glitch width and output load
    dict for {template lengths} $noise_templates {
        lappend out {*}[::mazarc::sidemodel::immunity_template_lines $template $lengths]
    }

    dict for {template axes} $templates {
        lassign $axes index_1 index_2
        set positions_1 [lmap position [lsearch -all $index_1 *] {expr {$position + 1}}]
        set positions_2 [lmap position [lsearch -all $index_2 *] {expr {$position + 1}}]
        if {![llength $index_2]} {
            lappend out \
                "  lu_table_template ([quote $template]) {" \
                "    variable_1 : input_net_transition;" \
                "    index_1 ([index $positions_1]);" \
                "  }"
            continue
        }
        foreach {group kind variable} {lu_table_template delay input_net_transition power_lut_template power input_transition_time} {
            lappend out \
                "  $group ([quote [string map [list delay $kind] $template]]) {" \
                "    variable_1 : $variable;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 ([index $positions_1]);" \
                "    index_2 ([index $positions_2]);" \
                "  }"
        }
    }

    # straight ramp from rail to rail over slew/0.6
    set slews {0.005 0.01 0.05 0.1 0.5 1.5}
    lappend out \
        "  lu_table_template (\"driver_waveform_template\") {" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : normalized_voltage;" \
        "    index_1 (\"1, 2\");" \
        "    index_2 (\"1, 2\");" \
        "  }" \
        "  normalized_driver_waveform (\"driver_waveform_template\") {" \
        "    driver_waveform_name : \"ramp\";" \
        "    index_1 ([index $slews]);" \
        "    index_2 (\"0, 0.5, 1\");" \
        "    values ([rows [lmap slew $slews {list 0 [expr {0.5 * $slew / 0.6}] [expr {$slew / 0.6}]}] {      }]);" \
        "  }"

    foreach cell $cells {
        lappend out {*}[cell_lines $cell]
    }
    lappend out "}"
    store $path $out
}

proc ::mazarc::liberty::cell_lines {cell} {
    set out {}
    lappend out "" "  cell ([quote [dict get $cell name]]) {" "    area : [value [dict get $cell area]];"
    set leakages [dict get $cell leakage]
    if {[llength $leakages]} {
        set total 0.0
        foreach leakage $leakages {
            set total [expr {$total + [dict get $leakage value]}]
        }
        lappend out "    cell_leakage_power : [value [expr {$total / [llength $leakages]}]];"
        foreach leakage $leakages {
            lappend out "    leakage_power () {" \
                "      when : [quote [dict get $leakage when]];" \
                "      value : [value [dict get $leakage value]];" \
                "    }"
        }
    }
    foreach pg [dict get $cell pg_pins] {
        lappend out "    pg_pin ([quote [dict get $pg name]]) {" \
            "      pg_type : [dict get $pg pg_type];" \
            "      voltage_name : [quote [dict get $pg name]];" \
            "    }"
    }
    dict for {pin data} [dict get $cell pins] {
        lappend out {*}[pin_lines $pin $data]
    }
    lappend out "  }"
    return $out
}

proc ::mazarc::liberty::pin_lines {pin data} {
    set out {}
    lappend out "    pin ([quote $pin]) {" "      direction : [dict get $data direction];"
    if {[dict exists $data rise_capacitance]} {
        set rise [dict get $data rise_capacitance]
        set fall [dict get $data fall_capacitance]
        lappend out \
            "      capacitance : [value [expr {0.5 * ($rise + $fall)}]];" \
            "      rise_capacitance : [value $rise];" \
            "      fall_capacitance : [value $fall];"
    }
    foreach key {function three_state} {
        if {[dict exists $data $key] && [dict get $data $key] ne ""} {
            lappend out "      $key : [quote [dict get $data $key]];"
        }
    }
    foreach key {max_capacitance max_transition} {
        if {[dict exists $data $key]} {
            lappend out "      $key : [value [dict get $data $key]];"
        }
    }
    foreach key {related_power_pin related_ground_pin} {
        lappend out "      $key : [quote [dict get $data $key]];"
    }
    if {[dict exists $data timing]} {
        foreach timing [dict get $data timing] {
            lappend out {*}[timing_lines $timing]
        }
    }
    if {[dict exists $data internal_power]} {
        foreach power [dict get $data internal_power] {
            lappend out {*}[power_lines $power]
        }
    }
    lappend out "    }"
    return $out
}

# a table without index_2 is written over the slew alone, and a transition of such a group as a scalar
proc ::mazarc::liberty::table_lines {kind template timing indent} {
    set index_1 [dict get $timing index_1]
    set index_2 [dict get $timing index_2]
    if {![llength $index_2]} {
        if {[string match *_transition $kind]} {
            if {[llength [dict get $timing $kind]] != 1} {
                error "$kind of a group without index_2 must be one value, got [llength [dict get $timing $kind]]"
            }
            return [list \
                "$indent$kind (\"scalar\") {" \
                "$indent  values ([index [list [dict get $timing $kind]]]);" \
                "$indent}"]
        }
        return [list \
            "$indent$kind ([quote $template]) {" \
            "$indent  index_1 ([index $index_1]);" \
            "$indent  values ([index [dict get $timing $kind]]);" \
            "$indent}"]
    }
    list \
        "$indent$kind ([quote $template]) {" \
        "$indent  index_1 ([index $index_1]);" \
        "$indent  index_2 ([index $index_2]);" \
        "$indent  values ([rows [dict get $timing $kind] "$indent    "]);" \
        "$indent}"
}

proc ::mazarc::liberty::timing_lines {timing} {
    set template [template_name delay [dict get $timing index_1] [dict get $timing index_2]]
    set out [list "      timing () {" "        related_pin : [quote [dict get $timing related_pin]];"]
    lappend out "        timing_sense : [dict get $timing timing_sense];" "        timing_type : [dict get $timing timing_type];"
    if {[dict get $timing when] ne ""} {
        lappend out "        when : [quote [dict get $timing when]];" "        sdf_cond : [quote [dict get $timing when]];"
    }
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        if {[dict exists $timing $kind]} {
            lappend out {*}[table_lines $kind $template $timing "        "]
        }
    }
    foreach group [::mazarc::sidemodel::immunity_groups] {
        if {[dict exists $timing $group]} {
            lappend out {*}[::mazarc::sidemodel::immunity_lines $group [dict get $timing $group] "        "]
        }
    }
    lappend out "      }"
    return $out
}

# the axes of one table of a power group: its own where the group gives them in axes, because the
# two edges of a three-state group come from the enable and disable arcs with grids of their own
proc ::mazarc::liberty::table_axes {power kind} {
    if {[dict exists $power axes $kind]} {
        return [dict get $power axes $kind]
    }
    list [dict get $power index_1] [dict get $power index_2]
}

proc ::mazarc::liberty::power_lines {power} {
    set out [list "      internal_power () {" "        related_pin : [quote [dict get $power related_pin]];"]
    if {[dict get $power when] ne ""} {
        lappend out "        when : [quote [dict get $power when]];"
    }
    foreach kind {rise_power fall_power} {
        lassign [table_axes $power $kind] index_1 index_2
        set table [dict create index_1 $index_1 index_2 $index_2 $kind [dict get $power $kind]]
        lappend out {*}[table_lines $kind [template_name power $index_1 $index_2] $table "        "]
    }
    lappend out "      }"
    return $out
}

# cell area from the kit's LEF, because the netlist carries none
proc ::mazarc::liberty::lef_area {lib cell} {
    set path [::mazarc::kit::lef_file $lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set name [::mazarc::kit::cell_name $lib $cell]
    set start [string first "MACRO $name\n" $text]
    if {$start < 0} {
        error "$path: no MACRO $name"
    }
    set end [string first "END $name" $text $start]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
        error "$path: MACRO $name has no SIZE"
    }
    return [expr {$width * $height}]
}
