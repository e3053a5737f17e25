namespace eval ::mazarc::sidemodel {
    namespace path ::mazarc::liberty
    variable levels {vm vil vih vol voh nml nmh}
    variable capacitances {input_capacitance output_capacitance fo4_capacitance}
    variable surfaces {p_thermal p_thermal energy switching_energy}
}

proc ::mazarc::sidemodel::describe {arc} {
    set text "[dict get $arc related_pin] to [dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append text " when [dict get $arc when]"
    }
    return $text
}

proc ::mazarc::sidemodel::count {number noun} {
    expr {$number == 1 ? "$number $noun" : "$number ${noun}s"}
}

proc ::mazarc::sidemodel::positions {count} {
    set found {}
    for {set position 1} {$position <= $count} {incr position} {
        lappend found $position
    }
    return $found
}

# writer

proc ::mazarc::sidemodel::write {path model} {
    set name [dict get $model name]
    set arcs [dict get $model arcs]
    set out {}
    lappend out "library ([quote mazarc_side__${name}__[dict get $model corner]]) {" \
        "  comment : [quote [dict get $model generator]];"

    # units
    # Liberty has no energy unit, so energy_unit is added for the switching_energy tables
    lappend out \
        "  voltage_unit : \"1V\";" \
        "  capacitive_load_unit (1, \"pf\");" \
        "  energy_unit : \"1fJ\";"

    # templates
    # Liberty has no table variable for the supply or for the input noise sigma, so supply_voltage and input_noise_sigma are added
    set templates {}
    foreach arc $arcs {
        set points [llength [dict get $arc vdd]]
        dict set templates vdd_$points [list $points]
        dict set templates vdd_sigma_${points}x[llength [dict get $arc sigma]] [list $points [llength [dict get $arc sigma]]]
    }
    dict for {template lengths} $templates {
        lappend out "  lu_table_template ([quote $template]) {"
        foreach variable {supply_voltage input_noise_sigma} length $lengths number {1 2} {
            if {$length ne ""} {
                lappend out "    variable_$number : $variable;"
            }
        }
        foreach length $lengths number {1 2} {
            if {$length ne ""} {
                lappend out "    index_$number ([index [positions $length]]);"
            }
        }
        lappend out "  }"
    }

    # arcs grouped by output pin
    set pins {}
    foreach arc $arcs {
        dict lappend pins [dict get $arc pin] $arc
    }
    lappend out "" "  cell ([quote $name]) {"
    dict for {pin grouped} $pins {
        lappend out "    pin ([quote $pin]) {"
        foreach arc $grouped {
            lappend out {*}[arc_lines $arc]
        }
        lappend out "    }"
    }
    lappend out "  }" "}"

    store $path $out
}

proc ::mazarc::sidemodel::arc_lines {arc} {
    variable levels
    variable capacitances
    variable surfaces
    set vdd [dict get $arc vdd]
    set sigma [dict get $arc sigma]
    set out [list "      noise_arc () {" \
        "        related_pin : [quote [dict get $arc related_pin]];" \
        "        timing_type : [dict get $arc timing_type];" \
        "        timing_sense : [dict get $arc sense];"]
    if {[dict get $arc when] ne ""} {
        lappend out "        when : [quote [dict get $arc when]];"
    }
    foreach key $capacitances {
        lappend out "        $key : [value [dict get $arc $key]];"
    }
    lappend out "        no_unity_gain_vdd : [index [dict get $arc no_pair]];"

    foreach level $levels {
        lappend out \
            "        $level ([quote vdd_[llength $vdd]]) {" \
            "          index_1 ([index $vdd]);" \
            "          values ([index [dict get $arc $level]]);" \
            "        }"
    }

    set template vdd_sigma_[llength $vdd]x[llength $sigma]
    foreach {key group} $surfaces {
        lappend out \
            "        $group ([quote $template]) {" \
            "          index_1 ([index $vdd]);" \
            "          index_2 ([index $sigma]);" \
            "          values ([rows [dict get $arc $key] {            }]);" \
            "        }"
    }
    lappend out "      }"
    return $out
}

# reader

proc ::mazarc::sidemodel::read {path} {
    forget $path
    set library [parse [read_file $path] $path]
    if {[dict get $library type] ne "library"} {
        error "$path:1: expected a library group, found [dict get $library type]"
    }
    set generator [text $path $library comment library]
    set cells [children $library cell]
    if {[llength $cells] != 1} {
        error "$path:[group_line $path $library]: [llength $cells] cell groups, expected one"
    }
    set cell [lindex $cells 0]
    set name [dict get $cell name]

    # corner from the library name
    set prefix mazarc_side__${name}__
    set library_name [dict get $library name]
    if {[string first $prefix $library_name] != 0 || $library_name eq $prefix} {
        error "$path:[group_line $path $library]: library $library_name is not named ${prefix}CORNER"
    }
    set corner [string range $library_name [string length $prefix] end]

    set arcs {}
    foreach pin [children $cell pin] {
        foreach group [children $pin noise_arc] {
            lappend arcs [read_arc $path [dict get $pin name] $group]
        }
    }
    dict create name $name corner $corner generator $generator arcs $arcs
}

proc ::mazarc::sidemodel::read_arc {path pin group} {
    variable levels
    variable capacitances
    variable surfaces
    set related [text $path $group related_pin "noise_arc of pin $pin"]
    set when ""
    if {[llength [attributes $group when]]} {
        set when [attribute $group when]
    }
    set context "arc [describe [dict create related_pin $related pin $pin when $when]]"
    set arc [dict create related_pin $related pin $pin]
    dict set arc timing_type [text $path $group timing_type $context]
    dict set arc when $when
    dict set arc sense [text $path $group timing_sense $context]

    foreach key $capacitances {
        set found [numbers $path $group $key $context [text $path $group $key $context]]
        if {[llength $found] != 1} {
            error "$path:[attribute_line $path $group $key]: $context $key holds [count [llength $found] number], expected one"
        }
        dict set arc $key [lindex $found 0]
    }
    set no_pair [numbers $path $group no_unity_gain_vdd $context [text $path $group no_unity_gain_vdd $context]]

    # Vdd tables
    set tables {}
    foreach level $levels {
        dict set tables $level [table $path $group $level $context 1]
    }
    set vdd [dict get $tables vm index_1]
    foreach missing $no_pair {
        if {[lsearch -exact -real $vdd $missing] >= 0} {
            error "$path:[attribute_line $path $group no_unity_gain_vdd]: $context lists Vdd [value $missing] V both in its axis and in no_unity_gain_vdd"
        }
    }

    # Vdd and sigma tables
    foreach {key kind} $surfaces {
        dict set tables $key [table $path $group $kind $context 2]
    }
    set sigma [dict get $tables p_thermal index_2]
    dict for {key table} $tables {
        if {[dict get $table index_1] ne $vdd} {
            error "$path:[attribute_line $path [dict get $table group] index_1]: $context [dict get [dict get $table group] type] index_1 differs from the vm index_1"
        }
        if {[dict exists $table index_2] && [dict get $table index_2] ne $sigma} {
            error "$path:[attribute_line $path [dict get $table group] index_2]: $context [dict get [dict get $table group] type] index_2 differs from the p_thermal index_2"
        }
    }
    foreach point $vdd row [dict get $tables p_thermal values] number [positions [llength $vdd]] {
        foreach noise $sigma p $row {
            if {$p < 0.0 || $p > 1.0} {
                error "$path:[row_line $path [dict get $tables p_thermal group] $number]: $context p_thermal value [value $p] at Vdd [value $point] V and sigma [value $noise] V lies outside 0 to 1"
            }
        }
    }

    dict set arc vdd $vdd
    dict set arc no_pair $no_pair
    foreach level $levels {
        dict set arc $level [dict get $tables $level values]
    }
    dict set arc sigma $sigma
    foreach {key kind} $surfaces {
        dict set arc $key [dict get $tables $key values]
    }
    return $arc
}

proc ::mazarc::sidemodel::required {path group key context} {
    if {![llength [attributes $group $key]]} {
        error "$path:[group_line $path $group]: $context has no $key"
    }
}

proc ::mazarc::sidemodel::text {path group key context} {
    required $path $group $key $context
    attribute $group $key
}

# a quoted simple attribute is passed as TEXT, because attribute_numbers takes a value as a list of arguments and would split it at its spaces
proc ::mazarc::sidemodel::numbers {path group key context args} {
    required $path $group $key $context
    ::mazarc::check_offgrid::attribute_numbers $group $key "$context $key" $path {*}$args
}

proc ::mazarc::sidemodel::axis {path group key context} {
    set points [numbers $path $group $key $context]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {!($high > $low)} {
            error "$path:[attribute_line $path $group $key]: $context $key does not rise from [value $low] to [value $high]"
        }
    }
    return $points
}

# one table as its group, index_1, index_2 when it has two, and values
proc ::mazarc::sidemodel::table {path group kind context dimensions} {
    set found [children $group $kind]
    if {[llength $found] != 1} {
        error "$path:[group_line $path $group]: $context has [llength $found] $kind tables, expected one"
    }
    set child [lindex $found 0]
    set context "$context $kind"
    set index_1 [axis $path $child index_1 $context]

    if {$dimensions == 1} {
        set values [numbers $path $child values $context]
        if {[llength $values] != [llength $index_1]} {
            error "$path:[attribute_line $path $child values]: $context has [count [llength $values] value] for [count [llength $index_1] {Vdd point}]"
        }
        return [dict create group $child index_1 $index_1 values $values]
    }

    set index_2 [axis $path $child index_2 $context]
    required $path $child values $context
    set rows {}
    foreach written [attribute $child values] {
        set number [expr {[llength $rows] + 1}]
        if {[catch {::mazarc::check_offgrid::numbers $written "$context values"} row]} {
            error "$path:[row_line $path $child $number]: $row"
        }
        if {[llength $row] != [llength $index_2]} {
            error "$path:[row_line $path $child $number]: $context row $number has [count [llength $row] value] for [count [llength $index_2] {sigma point}]"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$path:[attribute_line $path $child values]: $context has [count [llength $rows] row] for [count [llength $index_1] {Vdd point}]"
    }
    dict create group $child index_1 $index_1 index_2 $index_2 values $rows
}

# line of row NUMBER, counted from 1, of the values of a table group
proc ::mazarc::sidemodel::row_line {path group number} {
    set text [read_file $path]
    if {![regexp -indices -start [dict get $group offset] {\mvalues\s*\(} $text start]} {
        return [group_line $path $group]
    }
    set row [lindex [regexp -all -inline -indices -start [lindex $start 1] {"(?:[^"\\]|\\.)*"} $text] $number-1 0]
    if {$row eq ""} {
        return [attribute_line $path $group values]
    }
    ::mazarc::liberty::reader::line_at $text $row 1
}

# lookups

proc ::mazarc::sidemodel::find_arc {model related pin when} {
    set found [lmap arc [dict get $model arcs] {
        if {[dict get $arc related_pin] ne $related || [dict get $arc pin] ne $pin || [dict get $arc when] ne $when} {
            continue
        }
        set arc
    }]
    if {[llength $found] != 1} {
        set wanted [describe [dict create related_pin $related pin $pin when $when]]
        set matches [expr {[llength $found] ? "[llength $found] arcs" : "no arc"}]
        error "[dict get $model name] at [dict get $model corner] has $matches $wanted"
    }
    return [lindex $found 0]
}

proc ::mazarc::sidemodel::check_axis {arc name axis point} {
    if {![string is double -strict $point]} {
        error "arc [describe $arc]: $name '$point' is not a number"
    }
    if {![llength $axis]} {
        error "arc [describe $arc]: the $name axis is empty"
    }
    if {$point < [lindex $axis 0] || $point > [lindex $axis end]} {
        error "arc [describe $arc]: $name [value $point] V lies outside the axis [value [lindex $axis 0]] to [value [lindex $axis end]] V"
    }
}

# the axis skips every Vdd without a unity-gain pair, so the interval across such a Vdd has no figures inside it
proc ::mazarc::sidemodel::check_vdd {arc vdd} {
    set axis [dict get $arc vdd]
    check_axis $arc Vdd $axis $vdd
    foreach missing [dict get $arc no_pair] {
        if {$missing <= [lindex $axis 0] || $missing >= [lindex $axis end]} {
            continue
        }
        set interval [::mazarc::timing::interval $axis $missing]
        set low [lindex $axis $interval]
        set high [lindex $axis [expr {$interval + 1}]]
        if {$vdd > $low && $vdd < $high} {
            error "arc [describe $arc]: Vdd [value $vdd] V lies between [value $low] and [value $high] V, across [value $missing] V where no unity-gain pair exists"
        }
    }
}

proc ::mazarc::sidemodel::vdd_value {arc quantity vdd} {
    variable levels
    if {$quantity ni $levels} {
        error "unknown quantity $quantity, expected one of [join $levels {, }]"
    }
    set axis [dict get $arc vdd]
    set values [dict get $arc $quantity]
    if {[llength $values] != [llength $axis]} {
        error "arc [describe $arc]: $quantity has [count [llength $values] value] for [count [llength $axis] {Vdd point}]"
    }
    check_vdd $arc $vdd
    if {[llength $axis] == 1} {
        return [lindex $values 0]
    }
    set interval [::mazarc::timing::interval $axis $vdd]
    set low [lindex $axis $interval]
    set high [lindex $axis [expr {$interval + 1}]]
    set fraction [expr {($vdd - $low) / double($high - $low)}]
    expr {(1.0 - $fraction) * [lindex $values $interval] + $fraction * [lindex $values [expr {$interval + 1}]]}
}

proc ::mazarc::sidemodel::surface_value {arc key vdd sigma} {
    check_vdd $arc $vdd
    check_axis $arc sigma [dict get $arc sigma] $sigma
    ::mazarc::timing::lookup [dict get $arc vdd] [dict get $arc sigma] [dict get $arc $key] $vdd $sigma
}

proc ::mazarc::sidemodel::p_value {arc vdd sigma} {
    surface_value $arc p_thermal $vdd $sigma
}

proc ::mazarc::sidemodel::energy_value {arc vdd sigma} {
    surface_value $arc energy $vdd $sigma
}
